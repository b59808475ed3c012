# ngspice raw files

from pathlib import Path

import numpy as np

from manystage.errors import InputError


def read(path):
    """Every trace of a transient raw file, as real arrays keyed by lower-case name."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no raw file")
    # spicelib reads the data lazily, so a truncated file fails only when a trace is taken
    traces = {}
    try:
        raw = RawRead(str(path), verbose=False)
        for name in raw.get_trace_names():
            wave = np.real(np.asarray(raw.get_trace(name).get_wave(0)))
            traces[name.lower()] = np.abs(wave) if name.lower() == "time" else wave
    except Exception as err:
        raise InputError(f"{path}: unreadable raw file ({err})") from None
    if "time" not in traces or len(traces["time"]) < 2:
        raise InputError(f"{path}: no transient data")
    return traces
