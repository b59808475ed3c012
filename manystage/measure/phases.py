# Four-phase clock measures

from dataclasses import dataclass

import numpy as np

from manystage.errors import InputError

PHASES = ("ph1", "ph2", "ph3", "ph4")

# figure, the edge that opens the gap and the edge that closes it
GAPS = (
    ("gap_13_ns", ("ph1", "fall"), ("ph3", "rise")),
    ("gap_31_ns", ("ph3", "fall"), ("ph1", "rise")),
    ("gap_24_ns", ("ph2", "fall"), ("ph4", "rise")),
    ("gap_42_ns", ("ph4", "fall"), ("ph2", "rise")),
)

RUNT_SHARE = 0.9


def us(seconds):
    return f"{seconds * 1e6:.6f} us"


def crossings(time, wave, level):
    """Segment index, time and direction (True rising) of every crossing of a level."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = wave[index], wave[index + 1]
    at = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    return index, at, above[index + 1]


def edges(time, wave, level, kind):
    _, at, rising = crossings(time, wave, level)
    return at[rising] if kind == "rise" else at[~rising]


def check_finite(time, waves, inside, where):
    for name, wave in waves.values():
        bad = ~np.isfinite(wave[inside])
        if bad.any():
            raise InputError(f"{name} is not finite at {us(time[inside][np.argmax(bad)])}{where}")


@dataclass(frozen=True)
class Gap:
    seconds: float
    at: float


def match(opening, closing, half, start, stop):
    """The gap from each opening edge to the nearest closing edge within half a period.

    An edge less than half a period from the window's ends may have its partner outside the
    window, so it is skipped when it has none, and any other edge without one is returned.
    """
    found = []
    for edge in opening:
        if len(closing):
            near = closing[np.argmin(np.abs(closing - edge))]
            if abs(near - edge) <= half:
                found.append(Gap(float(near - edge), float(edge)))
                continue
        if edge - half >= start and edge + half <= stop:
            return found, float(edge)
    return found, None


def high_pulses(time, wave, level):
    """Rise time and width of every high pulse that starts and ends at the level."""
    _, at, rising = crossings(time, wave, level)
    first = np.flatnonzero(rising[:-1] & ~rising[1:])
    return at[first], at[first + 1] - at[first]


def low_spans(rises, falls):
    """Every whole low interval (fall, next rise) of one set of edges."""
    spans = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            spans.append((fall, later[0]))
    return np.array(spans).reshape(-1, 2)


def transition(time, wave, vdd, index, at, rising, k, name):
    """The 10 % to 90 % time of the crossing k, searched between its neighbouring crossings."""
    low, high = 0.1 * vdd, 0.9 * vdd
    first = index[k - 1] + 1 if k > 0 else 0
    last = index[k + 1] + 1 if k + 1 < len(index) else len(wave) - 1
    middle = index[k]

    # search the lower level before a rise and the upper one after it, the reverse for a fall
    before_level, after_level = (low, high) if rising[k] else (high, low)
    _, before, direction = crossings(time[first:middle + 2], wave[first:middle + 2], before_level)
    before = before[direction == rising[k]]
    _, after, direction = crossings(time[middle:last + 1], wave[middle:last + 1], after_level)
    after = after[direction == rising[k]]
    if not len(before) or not len(after):
        kind = "rise" if rising[k] else "fall"
        raise InputError(f"{name} {kind} at {us(at[k])} does not swing from 10 % to 90 % of vdd"
                         " before its next crossing")
    return float(after[0] - before[-1])


def window_figures(time, waves, window):
    """Gaps, duty, underlap and edge time of the phases in one window."""
    start, stop = window.start, window.stop
    inside = (time >= start) & (time <= stop)
    check_finite(time, waves, inside, f", in the window of {window.place}")
    vdd = float(np.mean(waves["vdd"][1][inside]))
    level = vdd / 2

    # find the crossings in the window
    rises, falls = {}, {}
    for port in ("clk", *PHASES):
        wave = waves[port][1]
        found = {kind: edges(time, wave, level, kind) for kind in ("rise", "fall")}
        rises[port], falls[port] = ((at[(at >= start) & (at <= stop)]) for at in (found["rise"], found["fall"]))
        if len(rises[port]) < 3:
            raise InputError(f"{window.place}: window {start:g} to {stop:g} s holds fewer than two whole periods"
                             f" of {port} at {level:.4g} V ({len(rises[port])} rising crossings)")
    clock = rises["clk"]
    period = float(clock[-1] - clock[0]) / (len(clock) - 1)
    kinds = {"rise": rises, "fall": falls}

    # match the edges of each pair
    figures = {}
    for figure, (open_port, open_kind), (close_port, close_kind) in GAPS:
        opening, closing = kinds[open_kind][open_port], kinds[close_kind][close_port]
        found, lonely = match(opening, closing, period / 2, start, stop)
        if lonely is not None:
            raise InputError(f"{open_port} {open_kind} at {us(lonely)} has no {close_port} {close_kind}"
                             f" within half a clock period, in the window of {window.place}")
        _, lonely = match(closing, opening, period / 2, start, stop)
        if lonely is not None:
            raise InputError(f"{close_port} {close_kind} at {us(lonely)} has no {open_port} {open_kind}"
                             f" within half a clock period, in the window of {window.place}")
        if not found:
            raise InputError(f"no {open_port} {open_kind} has its {close_port} {close_kind} inside the window"
                             f" of {window.place}")
        figures[figure] = min(found, key=lambda gap: gap.seconds)

    # compare the high time with the clock period
    for port in ("ph1", "ph2"):
        start_times, widths = high_pulses(time, waves[port][1], level)
        whole = (start_times >= start) & (start_times + widths <= stop)
        figures[f"duty{port[-1]}_pct"] = 100 * float(np.mean(widths[whole])) / period

    # find where ph1 and ph2 are both low
    one, two = (low_spans(rises[port], falls[port]) for port in ("ph1", "ph2"))
    overlap = np.minimum(one[:, None, 1], two[None, :, 1]) - np.maximum(one[:, None, 0], two[None, :, 0])
    figures["underlap_ns"] = max(float(overlap.max()), 0.0) * 1e9 if overlap.size else 0.0

    # find the slowest edge
    slowest = (0.0, "", 0.0)
    for port in PHASES:
        wave = waves[port][1]
        index, at, rising = crossings(time, wave, level)
        for k in np.flatnonzero((at >= start) & (at <= stop)):
            seconds = transition(time, wave, vdd, index, at, rising, k, port)
            if seconds > slowest[0]:
                slowest = (seconds, f"{port} {'rise' if rising[k] else 'fall'}", float(at[k]))
    figures["edge_ns"] = slowest[0] * 1e9

    return figures, vdd, period, slowest


def runts(time, waves):
    """Every runt of the run, the median width and pulse count of each phase, and the clk rises from en to ph1."""
    check_finite(time, waves, np.ones(len(time), dtype=bool), "")
    vdd = float(np.mean(waves["vdd"][1]))
    level = vdd / 2

    # find pulses narrower than their phase's median
    found, medians, counts = [], {}, {}
    for port in PHASES:
        wave = waves[port][1]
        start_times, widths = high_pulses(time, wave, level)
        counts[port] = len(widths)
        if len(widths) < 3:
            raise InputError(f"{port} has {len(widths)} whole pulses at {level:.4g} V, fewer than three")
        medians[port] = float(np.median(widths))
        for at, width in zip(start_times, widths):
            if width < RUNT_SHARE * medians[port]:
                found.append((float(at), port, float(width), f"{width * 1e9:.4f} ns wide"))

        # find excursions over vdd/10 that stay under vdd/2
        index, at, rising = crossings(time, wave, vdd / 10)
        for k in np.flatnonzero(rising[:-1] & ~rising[1:]):
            peak = float(wave[index[k] + 1:index[k + 1] + 1].max())
            if peak < level:
                width = float(at[k + 1] - at[k])
                found.append((float(at[k]), port, width,
                              f"{width * 1e9:.4f} ns over {vdd / 10:.4g} V, peak {peak:.4g} V under {level:.4g} V"))
    found.sort()

    # count clock rises from en to the first ph1
    enable = edges(time, waves["en"][1], level, "rise")
    if not len(enable):
        raise InputError(f"{waves['en'][0]} never rises through {level:.4g} V")
    first_rise = edges(time, waves["ph1"][1], level, "rise")
    first_rise = first_rise[first_rise > enable[0]]
    if not len(first_rise):
        raise InputError(f"no ph1 pulse after the en rise at {us(enable[0])}")
    clock = edges(time, waves["clk"][1], level, "rise")
    count = int(np.count_nonzero((clock > enable[0]) & (clock <= first_rise[0])))

    return found, medians, counts, vdd, (float(enable[0]), float(first_rise[0]), count)
