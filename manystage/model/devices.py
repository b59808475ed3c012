# MOS data for the hand equations

import argparse
import bisect
import json
import math
import sys
from functools import lru_cache
from pathlib import Path

from manystage import kit
from manystage.errors import InputError
from manystage.files import read_json, write_atomic
from manystage.sim import ngspice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "devices.sp"
DATA = Path(__file__).with_name("devices.json")
COMMAND = "python3 -m manystage.model.devices"
PROCESSES = ("tt", "ss", "ff")
PREFIX = {kit.NMOS: "nmos", kit.PMOS: "pmos"}
CONDITIONS = ("vds_v", "swing_v", "w_um", "ng", "vt_na_per_square", "surface_potential_v", "body_bias_v")
PER_MODEL = ("drain_ff_per_um", "swing_mv_per_dec", "gamma_sqrt_v")
KEYS = ("ron_ohm_um", "idsat_ua_per_um", "gate_ff_per_um", "drain_ff_per_um", "vt_v", "swing_mv_per_dec", "gamma_sqrt_v")
TEMP_C = 27


def figure(found, name, where):
    if name not in found:
        raise InputError(f"{where}: the device bench printed no {name}")
    return found[name]


def sweep(process, run_dir):
    """Run the device bench at one corner and return its figures per model."""
    if process not in PROCESSES:
        raise InputError(f"unknown process corner {process} (known: {', '.join(PROCESSES)})")
    found = ngspice.run(BENCH.read_text(), run_dir, header_text=ngspice.header(process, temp=TEMP_C))
    where = f"{run_dir}/run.log"

    # collect each model's lengths in the order the bench numbers them
    models = {}
    for model, prefix in PREFIX.items():
        lengths, ron, idsat, gate, vt = [], [], [], [], []
        index = 1
        while f"{prefix}_l{index}_um" in found:
            lengths.append(found[f"{prefix}_l{index}_um"])
            ron.append(figure(found, f"{prefix}_l{index}_ron_ohm_um", where))
            idsat.append(figure(found, f"{prefix}_l{index}_idsat_ua_um", where))
            gate.append(figure(found, f"{prefix}_l{index}_gate_ff_um", where))
            vt.append(figure(found, f"{prefix}_l{index}_vt_v", where))
            index += 1
        if len(lengths) < 2:
            raise InputError(f"{where}: the device bench swept {len(lengths)} lengths of {model}, not at least 2")
        models[model] = {
            "l_um": lengths,
            "ron_ohm_um": ron,
            "idsat_ua_per_um": idsat,
            "gate_ff_per_um": gate,
            "drain_ff_per_um": figure(found, f"{prefix}_drain_ff_um", where),
            "vt_v": vt,
            "swing_mv_per_dec": figure(found, f"{prefix}_swing_mv_dec", where),
            "gamma_sqrt_v": figure(found, f"{prefix}_gamma_sqrt_v", where),
        }
    conditions = {name: figure(found, name, where) for name in CONDITIONS}
    return conditions, models


def generate(run_root=ROOT / "build" / "devices"):
    """Sweep every corner and gather the figures in the layout of devices.json."""
    data = {"generated": f"by {COMMAND} from benches/devices.sp; do not edit", "conditions": {}, "models": {}}
    for process in PROCESSES:
        conditions, models = sweep(process, Path(run_root) / process)
        data["conditions"] = {**conditions, "temp_c": TEMP_C}
        for model, found in models.items():
            entry = data["models"].setdefault(model, {"l_um": found["l_um"]})
            for key in KEYS:
                entry.setdefault(key, {})[process] = found[key]
    return data


def dumps(data):
    """JSON text whose first line holds the generated note."""
    text = json.dumps(data, indent=2) + "\n"
    return "{" + text[1:].lstrip()


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(f"{what}: {value!r} is not a positive number")
    return float(value)


def check(data, where):
    """Raise InputError unless data has the layout that generate() writes."""
    if not isinstance(data, dict) or not isinstance(data.get("models"), dict):
        raise InputError(f"{where}: no models table")
    conditions = data.get("conditions")
    if not isinstance(conditions, dict):
        raise InputError(f"{where}: no conditions table")
    for name in CONDITIONS:
        if name not in conditions:
            raise InputError(f"{where}: the conditions have no {name}")
        positive(conditions[name], f"{where}: condition {name}")
    for model in PREFIX:
        entry = data["models"].get(model)
        if not isinstance(entry, dict):
            raise InputError(f"{where}: no entry for {model}")
        lengths = entry.get("l_um")
        if not isinstance(lengths, list) or len(lengths) < 2:
            raise InputError(f"{where}: {model} has no list of at least 2 lengths")
        for index, length in enumerate(lengths):
            positive(length, f"{where}: {model} length {index}")
        if any(b <= a for a, b in zip(lengths, lengths[1:])):
            raise InputError(f"{where}: the lengths of {model} do not rise")
        for key in KEYS:
            table = entry.get(key)
            if not isinstance(table, dict):
                raise InputError(f"{where}: {model} has no {key} table")
            for process in PROCESSES:
                if process not in table:
                    raise InputError(f"{where}: {model} {key} has no {process} entry")
                values = table[process]
                if key in PER_MODEL:
                    positive(values, f"{where}: {model} {key} {process}")
                    continue
                if not isinstance(values, list) or len(values) != len(lengths):
                    raise InputError(f"{where}: {model} {key} {process} does not hold one value per length")
                for value in values:
                    positive(value, f"{where}: {model} {key} {process}")
    return data


@lru_cache(maxsize=8)
def load(path=DATA):
    return check(read_json(path), path)


def device_data(model, process, path):
    if process not in PROCESSES:
        raise InputError(f"unknown process corner {process!r} (known: {', '.join(PROCESSES)})")
    models = load(path)["models"]
    if model not in models:
        raise InputError(f"no device data for model {model!r} (known: {', '.join(sorted(models))})")
    return models[model]


def along(lengths, values, l_um, model):
    """Linear interpolation in length; lengths outside the sweep are refused."""
    l_um = positive(l_um, f"{model} length")
    low, high = lengths[0], lengths[-1]
    if l_um < low * (1 - 1e-9) or l_um > high * (1 + 1e-9):
        raise InputError(f"{model} length {l_um:g} um is outside the swept range {low:g} to {high:g} um")
    index = min(max(bisect.bisect_left(lengths, l_um), 1), len(lengths) - 1)
    a, b = lengths[index - 1], lengths[index]
    return values[index - 1] + (l_um - a) / (b - a) * (values[index] - values[index - 1])


def ron(model, w_um, l_um, process, path=DATA):
    """On-resistance in ohm at |Vgs| = 3.3 V and a small |Vds|, body on source."""
    data = device_data(model, process, path)
    w_um = positive(w_um, f"{model} width")
    return along(data["l_um"], data["ron_ohm_um"][process], l_um, model) / w_um


def idsat(model, w_um, l_um, process, path=DATA):
    """Saturation current in A at |Vgs| = |Vds| = 3.3 V, body on source."""
    data = device_data(model, process, path)
    w_um = positive(w_um, f"{model} width")
    return along(data["l_um"], data["idsat_ua_per_um"][process], l_um, model) * w_um * 1e-6


def gate_cap(model, w_um, l_um, process, path=DATA):
    """Gate charge of a 0 to 3.3 V swing over 3.3 V, in farad."""
    data = device_data(model, process, path)
    w_um = positive(w_um, f"{model} width")
    return along(data["l_um"], data["gate_ff_per_um"][process], l_um, model) * w_um * 1e-15


def drain_cap(model, w_um, process, path=DATA):
    """Drain charge of a 0 to 3.3 V swing over 3.3 V with the device off, in farad."""
    data = device_data(model, process, path)
    w_um = positive(w_um, f"{model} width")
    return data["drain_ff_per_um"][process] * w_um * 1e-15


def threshold(model, l_um, process, path=DATA):
    """|Vgs| of a diode-connected device on vt_na_per_square nA per square, body on source, in V."""
    data = device_data(model, process, path)
    return along(data["l_um"], data["vt_v"][process], l_um, model)


def swing(model, process, path=DATA):
    """Subthreshold swing at the rated length, over two decades under the threshold, in V per decade."""
    return device_data(model, process, path)["swing_mv_per_dec"][process] * 1e-3


def body_effect(model, process, path=DATA):
    """Body-effect coefficient at the rated length, in V^0.5, with 2 phi_F at surface_potential_v."""
    return device_data(model, process, path)["gamma_sqrt_v"][process]


def condition(name, path=DATA):
    conditions = load(path)["conditions"]
    if name not in conditions:
        raise InputError(f"{path}: the conditions have no {name}")
    return conditions[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sweep the MOS device bench at every corner and write the device data.")
    parser.add_argument("--out", default=str(DATA), help="output file (default %(default)s)")
    parser.add_argument("--runs", default=str(ROOT / "build" / "devices"), help="run folders (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        print(f"sweeping {BENCH.relative_to(ROOT)} at {', '.join(PROCESSES)}")
        data = generate(args.runs)
        check(data, "the fresh sweep")
        write_atomic(args.out, dumps(data))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for model, found in data["models"].items():
        for process in PROCESSES:
            print(f"{model} {process}: Ron*W {found['ron_ohm_um'][process][0]:.0f} ohm um, "
                  f"Cg {found['gate_ff_per_um'][process][0]:.3f} fF/um and "
                  f"Vt {found['vt_v'][process][0]:.3f} V at {found['l_um'][0]:g} um, "
                  f"Cd {found['drain_ff_per_um'][process]:.3f} fF/um, "
                  f"swing {found['swing_mv_per_dec'][process]:.1f} mV/dec, "
                  f"gamma {found['gamma_sqrt_v'][process]:.3f} V^0.5")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
