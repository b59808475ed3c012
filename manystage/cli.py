# manystage command line

import argparse
import subprocess
import sys
from pathlib import Path

from manystage import kit, sizing, topology
from manystage.errors import InputError

SIGNOFF_CONFIGS = Path("signoff")
# the logic cells are signed off together in one configuration
LIBRARY = "logic"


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


def cmd_size(arguments):
    from manystage.size import command

    return command.run(arguments)


def cmd_sim(arguments):
    from manystage.sim import batch

    return batch.run(arguments)


def cmd_signoff(arguments):
    name = arguments.cell if arguments.cell == LIBRARY else _cell_name(arguments.cell)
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

    command = commands.add_parser("size", help="size the cells from the limits and write sizing/pump2.json")
    command.add_argument("--stages", default="2")
    command.add_argument("--vin", default="3.3")
    command.add_argument("--iload", default="200u")
    command.add_argument("--fclk", default="20M")
    command.add_argument("--out", default=str(sizing.DEFAULT_PATH))
    command.add_argument("--report", default="sizing/report.md")
    command.add_argument("--cells", default="cells", help="folder for the netlists written after sizing")
    command.add_argument("--compare", action="store_true", help="also run the stage bench at mos_ss and record it")
    command.set_defaults(run=cmd_size)

    command = commands.add_parser("sim", help="run benches through signoff sim and print their figures")
    command.add_argument("--bench", required=True, help="benches, with commas between them")
    command.add_argument("--corners", default="mos_tt,mos_ss,mos_ff")
    command.add_argument("--at", action="append", default=[], help="NAME=V1,V2 (repeatable)")
    command.add_argument("--extracted", action="store_true", help="the extracted netlists, not the schematics")
    command.add_argument("-j", "--jobs", default="1")
    command.add_argument("--out", default="build/sim")
    command.set_defaults(run=cmd_sim)

    command = commands.add_parser("signoff", help="run signoff on signoff/CELL.toml (logic for the logic cells)")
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
