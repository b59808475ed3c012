# manystage command line

import argparse
import subprocess
import sys
from pathlib import Path

from manystage import kit, sizing, topology
from manystage.errors import InputError

SIGNOFF_CONFIGS = Path("signoff")


def _cell_name(name):
    if name not in topology.CELLS:
        raise InputError(f"unknown cell {name} (cells: {', '.join(sorted(topology.CELLS))})")
    return name


def cmd_netlist(arguments):
    from manystage import netlist

    kit.kit_dir(arguments.kit)
    sized = sizing.load(arguments.sizing)
    for name in sized["cells"]:
        path = netlist.write(name, sized, arguments.sizing, arguments.out)
        print(f"netlist {name}: {path}")


def cmd_layout(arguments):
    from manystage import layout

    name = _cell_name(arguments.cell)
    kit.kit_dir(arguments.kit)
    sized = sizing.load(arguments.sizing)
    if name not in sized["cells"]:
        raise InputError(f"{arguments.sizing}: no sizing for cell {name}")
    path = layout.build(name, sized, arguments.out)
    print(f"layout {name}: {path}")


def cmd_signoff(arguments):
    name = _cell_name(arguments.cell)
    config = SIGNOFF_CONFIGS / f"{name}.toml"
    if not config.is_file():
        raise InputError(f"{config}: no sign-off configuration for {name}")
    command = [kit.tool("signoff"), "run", str(config)]
    return subprocess.run(command, check=False).returncode


def parser():
    top = argparse.ArgumentParser(prog="manystage", description="Stage-selectable charge pump on IHP SG13G2")
    top.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT (default %(default)s)")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write cells/*.spice from the sizing")
    command.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    command.add_argument("--out", default="cells")
    command.set_defaults(run=cmd_netlist)

    command = commands.add_parser("layout", help="write build/gds/CELL.gds from the sizing")
    command.add_argument("cell")
    command.add_argument("--sizing", default=str(sizing.DEFAULT_PATH))
    command.add_argument("--out", default="build/gds")
    command.set_defaults(run=cmd_layout)

    command = commands.add_parser("signoff", help="run signoff on signoff/CELL.toml")
    command.add_argument("cell")
    command.set_defaults(run=cmd_signoff)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        status = arguments.run(arguments)
    except InputError as err:
        print(f"manystage {arguments.command}: {err}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
