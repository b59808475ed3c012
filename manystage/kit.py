# Process kit names and paths

import os
import shutil
import sys
from pathlib import Path

from manystage.errors import InputError

KIT = "ihp-sg13g2"
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
MIM = "cap_cmim"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# rated 3.3 V gate lengths, process specification sections 2.4 to 2.6
LENGTH_FLOOR_UM = {NMOS: 0.6, PMOS: 0.5}

MOS_CORNER_LIB = "cornerMOShv.lib"
CAP_CORNER_LIB = "cornerCAP.lib"


def um(value):
    """A length in um written as SPICE and the kit's PCells take it ("2u")."""
    return f"{value:g}u"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    if not Path(root).is_dir():
        raise InputError(f"PDK_ROOT {root}: no such folder")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise InputError(f"kit {kit}: not found under {pdk_root()}")
    return path


def model_dir(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "ngspice" / "models"
    if not (path / MOS_CORNER_LIB).is_file():
        raise InputError(f"kit {kit}: no {MOS_CORNER_LIB} in {path}")
    return path


def spiceinit(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise InputError(f"kit {kit}: no .spiceinit at {path}")
    return path


def klayout_python(kit=KIT):
    base = kit_dir(kit) / "libs.tech" / "klayout" / "python"
    paths = [base, base / "pycell4klayout-api" / "source" / "python"]
    for path in paths:
        if not path.is_dir():
            raise InputError(f"kit {kit}: no PCell library folder {path}")
    return [str(path) for path in paths]


def drc_runner(kit=KIT):
    """The kit's KLayout DRC runner, run_drc.py, which also runs the antenna deck."""
    path = kit_dir(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not path.is_file():
        raise InputError(f"kit {kit}: no DRC runner at {path}")
    return path


def doc_dir(kit=KIT):
    path = kit_dir(kit) / "libs.doc"
    if not path.is_dir():
        raise InputError(f"kit {kit}: no libs.doc at {path}")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise InputError(f"{name}: not found on PATH")
    return path


def ngspice_env(kit=KIT):
    """The environment of an ngspice run; its python3 is this interpreter, which the decks' shell steps call."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = kit
    env["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), env.get("PATH", "")])
    return env
