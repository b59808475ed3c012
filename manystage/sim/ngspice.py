# One ngspice run in its own folder

import shutil
import subprocess
from pathlib import Path

from manystage import kit
from manystage.errors import InputError
from manystage.measure.spice import figures

CORNER_CAP = {"tt": "cap_typ", "ss": "cap_bcs", "ff": "cap_wcs"}


def header(process="tt", cap=None, vdd=3.3, temp=27, params=None):
    models = kit.model_dir()
    lines = [
        f"* run at {process}, {vdd} V, {temp} C",
        f".lib {models / kit.MOS_CORNER_LIB} mos_{process}",
        f".lib {models / kit.CAP_CORNER_LIB} {cap or CORNER_CAP[process]}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run(deck_text, run_dir, cells_text="", header_text=None, limit_lines=200000):
    """Run a deck in run_dir and return its figures; a failed run raises InputError."""
    ngspice = kit.tool("ngspice")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), run_dir / ".spiceinit")

    title, _, body = deck_text.partition("\n")
    parts = [title, header_text if header_text is not None else header()]
    if cells_text:
        (run_dir / "cells.spice").write_text(cells_text)
        parts.append(".include cells.spice")
    parts.append(body)
    (run_dir / "run.sp").write_text("\n".join(parts))

    result = subprocess.run(
        [ngspice, "-b", "run.sp"], cwd=run_dir, env=kit.ngspice_env(),
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False,
    )
    (run_dir / "run.log").write_text(result.stdout)
    for line in result.stdout.splitlines()[:limit_lines]:
        if line.lstrip().lower().startswith("error"):
            raise InputError(f"{run_dir}/run.log: ngspice: {line.strip()}")
    if result.returncode != 0:
        raise InputError(f"{run_dir}/run.log: ngspice exited with status {result.returncode}")
    found = figures(result.stdout)
    if not found:
        raise InputError(f"{run_dir}/run.log: ngspice printed no figure")
    return found
