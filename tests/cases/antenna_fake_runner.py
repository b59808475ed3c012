#!/usr/bin/env python3
# Stand-in for the kit's run_drc.py in the antenna step's tests: it copies the report named by
# ANTENNA_FAKE_REPORT into --run_dir under the runner's name and exits with ANTENNA_FAKE_EXIT.

import os
import shutil
import sys
from pathlib import Path

options = dict(arg[2:].split("=", 1) for arg in sys.argv[1:] if "=" in arg)
if "--antenna_only" not in sys.argv:
    sys.exit(9)
cell = options["topcell"]
report = os.environ.get("ANTENNA_FAKE_REPORT")
if report:
    shutil.copy(report, Path(options["run_dir"]) / f"{cell}_{cell}_antenna.lyrdb")
sys.exit(int(os.environ.get("ANTENNA_FAKE_EXIT", "0")))
