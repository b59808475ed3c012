# V_H step measure

import numpy as np

from manystage.errors import InputError


def figures(arguments):
    # Import the entry module here, because it imports this one when the package runs.
    from manystage.measure import __main__ as measure

    run = measure.open_run(arguments)

    # take the one window, from the start of the rise on
    if len(run.windows) != 1:
        raise InputError(f"{run.log}: {len(run.windows)} windows, where a V_H step run writes one")
    (window,) = run.windows
    if window.tag is not None:
        raise InputError(f"{window.place}: a V_H step window takes no tag")

    # find out and the rails at the DUT
    port_nets = measure.dut_nets(run, arguments.dut)
    out, high, low = (measure.port_wave(run, port_nets, arguments.dut, port) for port in ("out", "vh", "vl"))
    time = run.traces["time"]
    inside = measure.check_window(run, window, (out, high, low))

    # largest error and the error at the end
    gap = np.abs(out[1][inside] - high[1][inside])
    index = int(np.argmax(gap))
    peak, peak_at = float(gap[index]), float(time[inside][index])
    end, end_at = float(gap[-1]), float(time[inside][-1])
    above_low = float(out[1][inside][-1] - low[1][inside][-1])

    print(f"largest |{out[0]} - {high[0]}| {peak:.4g} V at {peak_at * 1e6:.4f} us in the window from"
          f" {window.start * 1e6:g} to {window.stop * 1e6:g} us")
    print(f"at {end_at * 1e6:.4f} us {out[0]} lies {end:.4g} V from {high[0]} and {above_low:.4g} V above {low[0]}")
    volts = measure.report_worst(run, [arguments.dut])
    print(f"err_max_v = {peak:.6g}")
    print(f"err_end_v = {end:.6g}")
    print(f"vterm_max_v = {volts:.6g}")
