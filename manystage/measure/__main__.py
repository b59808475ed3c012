# Post-run measurements

import argparse
import os
import re
import sys
from pathlib import Path

from manystage.errors import InputError
from manystage.measure import raw, spice, terminals

_WINDOW = re.compile(r"^\s*window\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


def windows_from_log(text):
    found = []
    for line in text.splitlines():
        match = _WINDOW.match(line)
        if match:
            found.append((float(match.group(1)), float(match.group(2))))
    if not found:
        raise InputError("the run log names no 'window START STOP' line")
    return found


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}") from None


def vterm(arguments):
    run_dir = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not str(run_dir) or not run_dir.is_dir():
        raise InputError("no run folder (give --dir or set SIGNOFF_DIR)")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or run_dir / "cells.spice"

    subckt, devices = spice.read_devices(netlist, arguments.cell)
    port_nets, model = spice.instance_nets(_read(run_dir / arguments.deck), arguments.dut)
    if model != arguments.cell:
        raise InputError(f"{arguments.dut} is a {model}, not a {arguments.cell}")
    if len(port_nets) != len(subckt.ports):
        raise InputError(f"{arguments.dut} has {len(port_nets)} nets for {len(subckt.ports)} ports")

    windows = windows_from_log(_read(run_dir / arguments.log))
    traces = raw.read(run_dir / arguments.raw)
    waves = terminals.dut_waves(traces, port_nets, subckt.ports, arguments.dut)
    worst = terminals.worst_terminal(devices, waves, traces["time"], windows)

    nets = next(f"{mos.model} d={mos.drain} g={mos.gate} s={mos.source} b={mos.body}"
                for mos in devices if mos.name == worst.device)
    print(f"worst device {worst.device} |{worst.pair}| {worst.volts:.4f} V at {worst.time * 1e6:.4f} us"
          f" ({nets}) of {len(devices)} MOS in {len(windows)} windows")
    print(f"{arguments.figure} = {worst.volts:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m manystage.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("vterm", help="largest MOS terminal voltage in the measured windows")
    command.add_argument("--cell", required=True)
    command.add_argument("--dut", default="xdut")
    command.add_argument("--raw", required=True)
    command.add_argument("--deck", default="run.sp")
    command.add_argument("--log", default="run.log")
    command.add_argument("--dir")
    command.add_argument("--netlist")
    command.add_argument("--figure", default="vterm_max_v")
    arguments = parser.parse_args(argv)
    try:
        vterm(arguments)
    except InputError as err:
        print(f"manystage measure: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
