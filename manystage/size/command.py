# manystage size

import hashlib
import json
import shlex
import sys
from dataclasses import replace
from pathlib import Path

from manystage import kit, netlist, sizing, units
from manystage.errors import InputError
from manystage.files import write_atomic
from manystage.size import compare, logic, optimise, pump, report, spdt

RELEASED_STAGES = (1, 2)
COMPARE_PATH = Path("sizing/ngspice_ss.json")


def _stages(text):
    try:
        stages = int(text)
    except ValueError:
        raise InputError(f"--stages: not a whole number: {text!r}") from None
    if stages < 1:
        raise InputError(f"--stages: must be 1 or more, got {stages}")
    if stages not in RELEASED_STAGES:
        raise InputError(f"--stages {stages}: the third stage is a later release (this release sizes 1 or 2)")
    return stages


def command_line(arguments):
    words = ["manystage", "size", "--stages", str(arguments.stages), "--vin", arguments.vin,
             "--iload", arguments.iload, "--fclk", arguments.fclk]
    return shlex.join(words)


def sizing_text(found, line, inputs):
    """The sizing file, one device or bank a line so that a diff reads well."""
    cells = []
    for name, cell in found["cells"].items():
        devices = ",\n".join(f'        {json.dumps(device)}: {json.dumps(entry)}' for device, entry in cell["devices"].items())
        banks = ",\n".join(f'        {json.dumps(bank)}: {json.dumps(entry)}' for bank, entry in cell["banks"].items())
        cells.append(
            f'    {json.dumps(name)}: {{\n'
            '      "devices": {\n'
            f"{devices}\n"
            "      },\n"
            '      "banks": {\n'
            f"{banks}\n"
            "      }\n"
            "    }"
        )
    return (
        "{\n"
        f'  "generated": {json.dumps(f"by {line}; do not edit")},\n'
        f'  "inputs": {json.dumps(inputs)},\n'
        f'  "unit_cap": {json.dumps(found["unit_cap"])},\n'
        '  "cells": {\n'
        + ",\n".join(cells) + "\n"
        "  }\n"
        "}\n"
    )


def stage_digest(data):
    """Hash of the unit cap and the stage's sizing, the only part that the stage bench reads."""
    stage = json.dumps({"unit_cap": data["unit_cap"], "doubler_stage": data["cells"]["doubler_stage"]}, sort_keys=True)
    return hashlib.sha256(stage.encode()).hexdigest()


def run(arguments):
    stages = _stages(arguments.stages)
    vin = units.positive(arguments.vin, "--vin")
    iload = units.positive(arguments.iload, "--iload")
    fclk = units.positive(arguments.fclk, "--fclk")
    kit.kit_dir(arguments.kit)
    line = command_line(arguments)
    inputs = {"stages": stages, "vin": vin, "iload": iload, "fclk": fclk, "corner": "mos_ss"}

    # search
    goal = optimise.targets(vin, iload, fclk)
    print(f"size: searching at mos_ss with cap_bcs, vin {vin:g} V, {iload * 1e6:g} uA, {fclk / 1e6:g} MHz", flush=True)
    found, margins, evaluations = optimise.search(goal)
    print(f"size: {evaluations} sizings evaluated, area {optimise.area_um2(found):.0f} um2", flush=True)
    found["cells"]["spdt"] = spdt.sizing()
    found["cells"].update(logic.sizing())
    found["cells"]["pump2"] = pump.sizing(found, goal.point)
    print("size: spdt, the logic cells, clkgen and select from fixed rules; pump2's bypass switches and output "
          "capacitor from the stage's hand figures", flush=True)

    # refuse what the layout cannot draw
    from manystage import layout

    sizing.check(found, "the optimiser's sizing")
    drawn = [name for name in found["cells"] if name in layout.GENERATORS]
    for name in drawn:
        try:
            layout.draw_cell(name, found)
        except InputError as err:
            raise InputError(f"the layout cannot draw the sizing of {name}: {err}") from None
    print(f"size: the layout draws {', '.join(drawn)}", flush=True)
    undrawn = [name for name in found["cells"] if name not in drawn]
    if undrawn:
        print(f"size: no layout generator yet for {', '.join(undrawn)}", flush=True)

    # render the sizing and its netlists
    out = Path(arguments.out)
    text = sizing_text(found, line, inputs)
    data = json.loads(text)
    digest = stage_digest(data)
    netlists = {name: netlist.cell_text(name, data, str(out)) for name in data["cells"]}

    # compare with one ngspice run, or take the recorded one for the same sizing
    compare_path = out.parent / COMPARE_PATH.name
    if arguments.compare:
        print("size: running the stage bench at mos_ss on the schematic", flush=True)
        measured = compare.run(netlists["doubler_stage"], replace(goal.point, vin=vin))
        compared = compare.record(measured, digest, line)
    else:
        compared = compare.load(compare_path, digest)
    text_report = report.render(data, goal, margins, stages, compared, line)

    # write every file only once all of them are made
    write_atomic(out, text)
    for name, cell_text in netlists.items():
        write_atomic(Path(arguments.cells) / f"{name}.spice", cell_text)
    if arguments.compare:
        write_atomic(compare_path, json.dumps(compared, indent=2) + "\n")
    write_atomic(arguments.report, text_report)
    print(f"size: wrote {out}, {arguments.report} and {len(netlists)} netlist(s) in {arguments.cells}")
    if compared is None:
        print(f"size: {compare_path} does not belong to this sizing; run with --compare", file=sys.stderr)
    return 0
