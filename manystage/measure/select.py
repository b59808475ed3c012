# select order and count measures

from dataclasses import dataclass, field

import numpy as np

from manystage.errors import InputError
from manystage.measure.phases import crossings, us

SPDTS = ("c1", "b2", "c2")
NEEDED = ("vdd", "clk", "d1", "d2", "en1", "en2", "b1") + tuple(f"{kind}_{spdt}" for spdt in SPDTS for kind in ("set", "reset"))

# Least time that stage n's clock runs with C_n reset before C_n is set, and the time from the
# reset of C_n to the fall of its rail, in clock periods (select datasheet, Waits).
SET_WAIT = 2.0
LOWER_WAIT = (1.0, 2.0)
# In the domino, the least wait from the fall of B_1 to the set of B_2, and from that to the
# set of C_2, in clock periods.
DOMINO_WAIT = (1.0, 2.0)
# An SPDT output must lie this close to its commanded rail when a code is reached, as the
# locked rail row asks.
RAIL_ERROR = 0.2

STEADY = {
    "11": dict(b1=0, en1=0, c1=0, b2=0, en2=0, c2=0),
    "01": dict(b1=1, en1=1, c1=1, b2=0, en2=0, c2=0),
    "00": dict(b1=1, en1=1, c1=1, b2=1, en2=1, c2=1),
    "10": dict(b1=0, en1=0, c1=0, b2=1, en2=1, c2=1),
}
THROUGH_11 = (("10", "00"), ("10", "01"), ("01", "10"))
STATE = ("b1", "en1", "c1", "b2", "en2", "c2")


@dataclass
class Period:
    """One clock period, from a fall of clk to the next, with the levels at its end."""

    start: float
    stop: float
    code: str
    levels: dict
    writes: dict = field(default_factory=dict)

    def state(self):
        return tuple(self.levels[name] for name in STATE)


@dataclass
class Change:
    first: int
    last: int
    old: str
    new: str


def _waves(traces):
    missing = [name for name in NEEDED if f"v({name})" not in traces]
    if missing:
        raise InputError(f"no trace of {', '.join(missing)}")
    waves = {name: traces[f"v({name})"] for name in NEEDED}
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise InputError(f"{name} is not finite")
    return waves


def clock_falls(time, waves):
    """Times of the falls of clk through half of VDD."""
    half = waves["vdd"] / 2
    _, at, rising = crossings(time, waves["clk"] - half, 0.0)
    falls = at[~rising]
    if len(falls) < 2:
        raise InputError("clk falls fewer than twice")
    return falls


def periods(time, waves, since=0.0):
    """Periods from each fall of clk after since, with every level, write pulse and command."""
    falls = clock_falls(time, waves)
    falls = falls[falls >= since]
    high = {name: waves[name] > waves["vdd"] / 2 for name in NEEDED if name != "vdd"}
    found = []
    command = {spdt: None for spdt in SPDTS}
    for start, stop in zip(falls[:-1], falls[1:]):
        inside = (time > start) & (time < stop)
        if not inside.any():
            raise InputError(f"no sample between the falls of clk at {us(start)} and {us(stop)}")
        end = np.flatnonzero(inside)[-1]

        # Writes are pulses while clk is high, and the tail of the last one outlasts the fall
        # of clk by a gate delay, so only the high half is read.
        pulse = inside & high["clk"]
        code = "".join("1" if high[name][np.searchsorted(time, start)] else "0" for name in ("d1", "d2"))
        levels = {name: int(high[name][end]) for name in ("b1", "en1", "en2")}
        writes = {}
        for spdt in SPDTS:
            set_seen = bool(high[f"set_{spdt}"][pulse].any())
            reset_seen = bool(high[f"reset_{spdt}"][pulse].any())
            writes[spdt] = "both" if set_seen and reset_seen else "set" if set_seen else "reset" if reset_seen else None
            if writes[spdt] in ("set", "reset"):
                command[spdt] = int(writes[spdt] == "set")
            levels[spdt] = command[spdt]
        found.append(Period(start, stop, code, levels, writes))
    return found


def changes(found):
    """Each change of the code, with the periods until the next one."""
    starts = [k for k in range(1, len(found)) if found[k].code != found[k - 1].code]
    return [Change(k, (starts[i + 1] if i + 1 < len(starts) else len(found)) - 1, found[k - 1].code, found[k].code)
            for i, k in enumerate(starts)]


def _rail(n):
    return "b1" if n == 1 else "b2"


class Checker:
    """Every rule of the select datasheet, judged period by period."""

    def __init__(self, found):
        self.found = found
        self.violations = []
        self.set_waits = []
        self.lower_waits = []
        self.domino_waits = []

    def flag(self, k, text):
        self.violations.append((self.found[k].start, text))

    def _since(self, k, name, value):
        """The last period at or before k in which name changed to value, or None."""
        for j in range(k, 0, -1):
            if self.found[j].levels[name] == value and self.found[j - 1].levels[name] != value:
                return j
        return None

    def _clock_with_reset(self, k, n):
        """Periods up to k for which stage n's clock has run with C_n reset."""
        count = 0
        for j in range(k - 1, -1, -1):
            levels = self.found[j].levels
            if not levels[f"en{n}"] or levels[f"c{n}"] != 0:
                break
            count += 1
        return count

    def period(self, k, domino, target=None, resetting=False):
        before, now = self.found[k - 1].levels, self.found[k].levels
        for spdt, write in self.found[k].writes.items():
            if write == "both":
                self.flag(k, f"set and reset of {spdt} in one period")
        for n in (1, 2):
            en, write, rail = f"en{n}", f"c{n}", _rail(n)
            if now[en] and not before[en]:
                if not before[rail] or before[write] != 0:
                    self.flag(k, f"{en} rises without its rail raised and C_{n} reset")
                if n == 1 and (before["en2"] or before["b2"] or before["c2"]):
                    self.flag(k, "en1 rises while stage 2 is not bypassed")
                if n == 2 and (before["en1"], before["c1"]) != (1, 1) and (before["en1"], before["b1"], before["c1"]) != (0, 0, 0):
                    self.flag(k, "en2 rises while stage 1 moves")
            # the power-on reset's refresh sets every SPDT with both clocks stopped
            if now[write] == 1 and before[write] != 1 and not (n == 2 and domino) and not resetting:
                if not now[en]:
                    self.flag(k, f"C_{n} set without its clock running")
                else:
                    wait = self._clock_with_reset(k, n) + 0.5
                    self.set_waits.append(wait)
                    if wait < SET_WAIT:
                        self.flag(k, f"C_{n} set {wait:g} periods after its clock ran with C_{n} reset")
            if now[write] == 0 and before[write] == 1 and now[en]:
                # C_1 may be written again under its running clock once C_2 has been reset
                # beneath it (the 00 to 01 of DR7-3), and C_2 in the domino
                rewrite = n == 1 and any(self.found[j].levels["c2"] == 0 for j in range(max(k - 2, 0), k + 1)) and before["c2"] == 0
                if not (rewrite or (n == 2 and domino)):
                    self.flag(k, f"C_{n} reset while {en} runs")
            # a C_2 reset beneath a set C_1 that must stay set (DR7-3)
            keeps = target is None or STEADY[target]["c1"] == 1
            if n == 2 and keeps and now["c2"] == 0 and before["c2"] == 1 and now["c1"] == 1 and now["en1"]:
                later = [self.found[j].levels["c1"] for j in range(k + 1, min(k + 3, len(self.found)))]
                if 0 not in later:
                    self.flag(k, "C_2 reset under a set C_1 that is not written again")
            if n == 1 and before["en1"] and not now["en1"] and (now["b2"] or now["en2"]) and not domino:
                self.flag(k, "en1 falls while stage 2 is not bypassed")
            if before[rail] == 1 and now[rail] == 0 and not (n == 2 and domino):
                reset = self._since(k, write, 0)
                if now[en] or now[write] != 0 or reset is None:
                    self.flag(k, f"rail of stage {n} lowered before C_{n} is reset and its clock stopped")
                else:
                    wait = float(k - reset)
                    self.lower_waits.append(wait)
                    if not LOWER_WAIT[0] <= wait <= LOWER_WAIT[1]:
                        self.flag(k, f"rail of stage {n} lowered {wait:g} periods after C_{n} reset")

    def change(self, change):
        """The rules of one change of the code, and the periods it took."""
        domino = (change.old, change.new) == ("00", "10")
        for k in range(change.first, change.last + 1):
            self.period(k, domino, change.new)
        window = self.found[change.first:change.last + 1]
        name = f"{change.old} to {change.new}"

        # the code reached
        if window[-1].levels != STEADY[change.new]:
            self.flag(change.last, f"{name} ends in {window[-1].state()}, not code {change.new}")
        if (change.old, change.new) in THROUGH_11 and not any(p.state() == (0,) * 6 for p in window):
            self.flag(change.first, f"{name} does not pass through 11")

        # The domino: en2 runs throughout, and B_2 then C_2 are reset and written back in that
        # order after B_1 falls.
        if domino:
            if not all(p.levels["en2"] for p in window):
                self.flag(change.first, "en2 stops in the domino")
            fall = next((k for k in range(change.first, change.last + 1) if self.found[k - 1].levels["b1"] and not self.found[k].levels["b1"]), None)
            sets = {spdt: [k for k in range(change.first, change.last + 1) if self.found[k].writes[spdt] == "set" and self.found[k - 1].levels[spdt] == 0] for spdt in ("b2", "c2")}
            resets = {spdt: [k for k in range(change.first, change.last + 1) if self.found[k].levels[spdt] == 0 and self.found[k - 1].levels[spdt] == 1] for spdt in ("b2", "c2")}
            if fall is None or not all(sets.values()) or not all(resets.values()):
                self.flag(change.first, "the domino does not lower B_1 and write B_2 and C_2 back")
            else:
                rail, write = sets["b2"][0], sets["c2"][0]
                self.domino_waits += [float(rail - fall), float(write - rail)]
                if rail - fall < DOMINO_WAIT[0] or write - rail < DOMINO_WAIT[1] or min(resets["b2"][0], resets["c2"][0]) > fall:
                    self.flag(change.first, "the domino writes B_2 and C_2 back out of order")

        # periods until the last change of any output
        moves = [k for k in range(change.first, change.last + 1) if self.found[k].state() != self.found[k - 1].state()]
        return (moves[-1] - change.first + 1) if moves else 0


def pulse_widths(time, waves):
    """Every whole pulse of every set and reset, in seconds."""
    widths = []
    for spdt in SPDTS:
        for kind in ("set", "reset"):
            _, at, rising = crossings(time, waves[f"{kind}_{spdt}"] - waves["vdd"] / 2, 0.0)
            for first, second, up in zip(at[:-1], at[1:], rising[:-1]):
                if up:
                    widths.append(second - first)
    return widths


def overlap(time, waves):
    """Seconds during which a set and its reset are both above half of VDD."""
    total = 0.0
    step = np.diff(time)
    for spdt in SPDTS:
        both = (waves[f"set_{spdt}"] > waves["vdd"] / 2) & (waves[f"reset_{spdt}"] > waves["vdd"] / 2)
        total += float(np.sum(step[both[:-1] & both[1:]]))
    return total


def en_delays(time, waves, falls):
    """Time from the last fall of clk to every edge of en1 and en2."""
    delays = []
    for name in ("en1", "en2"):
        _, at, _ = crossings(time, waves[name] - waves["vdd"] / 2, 0.0)
        for edge in at:
            earlier = falls[falls <= edge]
            if len(earlier) == 0:
                raise InputError(f"{name} moves at {us(edge)}, before the first fall of clk")
            delays.append(edge - earlier[-1])
    return delays


def sequence(traces, since=0.0):
    """Figures of the sequence bench: rule violations, waits, pulses and the code reached."""
    time = traces["time"]
    waves = _waves(traces)
    found = periods(time, waves, since)
    seen = changes(found)
    if not seen:
        raise InputError("D never changes after the checked start")
    checker = Checker(found)
    settles = [checker.change(change) for change in seen]

    # SPDT outputs against their commanded rails at the end of each code
    errors = []
    rails = {"c1": ("o1", "b1"), "b2": ("o1", "b1"), "c2": ("vout", "b2")}
    for change in seen:
        last = found[change.last]
        at = np.searchsorted(time, last.stop) - 1
        for spdt, (high, low) in rails.items():
            for name in (spdt, high, low):
                if f"v({name})" not in traces:
                    raise InputError(f"no trace of {name}")
            rail = high if last.levels[spdt] else low
            errors.append(abs(traces[f"v({spdt})"][at] - traces[f"v({rail})"][at]))
            if errors[-1] > RAIL_ERROR:
                checker.flag(change.last, f"{spdt} lies {errors[-1]:.3f} V from its commanded rail after {change.old} to {change.new}")

    checked = time >= found[seen[0].first - 1].start
    falls = clock_falls(time, waves)
    widths = pulse_widths(time[checked], {name: wave[checked] for name, wave in waves.items()})
    figures = {
        "changes": len({(change.old, change.new) for change in seen}),
        "violations": len(checker.violations),
        "set_wait_min_periods": min(checker.set_waits, default=np.nan),
        "set_wait_max_periods": max(checker.set_waits, default=np.nan),
        "lower_wait_min_periods": min(checker.lower_waits, default=np.nan),
        "lower_wait_max_periods": max(checker.lower_waits, default=np.nan),
        "domino_wait_min_periods": min(checker.domino_waits, default=np.nan),
        "settle_max_periods": max(settles),
        "overlap_ns": 1e9 * overlap(time[checked], {name: wave[checked] for name, wave in waves.items()}),
        "pulse_min_ns": 1e9 * min(widths, default=np.nan),
        "en_delay_max_ns": 1e9 * max(en_delays(time[checked], {name: wave[checked] for name, wave in waves.items()}, falls), default=np.nan),
        "spdt_error_max_v": max(errors),
    }
    return figures, checker.violations, seen


# VDD over which the logic is judged while the power-on reset holds, and the level from which
# the time to the code is counted
LOGIC_VDD = 1.5
TIME_FROM_VDD = 3.0
# periods in which the power-on reset bypasses a running pump2, stage 2 first
DRAIN = 8


def _reached(found, code):
    """The first period from which the state stays at the code's, or None."""
    steady = STEADY[code]
    for k in range(len(found) - 1, -1, -1):
        if found[k].levels != steady:
            return k + 1 if k + 1 < len(found) else None
    return 0


def power_on(traces, release, forced):
    """Figures of the power-on bench: forced nodes, rules while and after the reset, time to the code."""
    time = traces["time"]
    waves = _waves(traces)
    for name in ("xsel.por", "xsel.vlow"):
        if f"v({name})" not in traces:
            raise InputError(f"no trace of {name}")
    vdd = waves["vdd"]
    por = traces["v(xsel.por)"] > vdd / 2
    violations = []

    # each forced node just after its source lets go
    at = np.searchsorted(time, release + 5e-9)
    if at >= len(time):
        raise InputError(f"the run ends before {us(release)}")
    forced_errors = 0
    for node, level in forced.items():
        name = f"v({node})"
        if name not in traces:
            raise InputError(f"no trace of {node}")
        value = traces[name][at]
        held = (value > vdd[at] / 2) == bool(level)
        print(f"forced {node} = {value:.4g} V at {us(time[at])}, {'held' if held else 'lost'} (forced {'high' if level else 'low'})")
        forced_errors += not held

    # The power-on reset asserts, and lets go, at least once after the release of the forcing.
    found = periods(time, waves, release)
    asserted = [k for k, period in enumerate(found) if por[np.searchsorted(time, period.stop) - 1]]
    if not asserted:
        raise InputError(f"the power-on reset is never asserted after {us(release)}")
    lets_go = [k for k in range(1, len(found)) if k - 1 in asserted and k not in asserted]
    if not lets_go:
        raise InputError("the power-on reset never lets go")

    # While the reset holds, select bypasses both stages in order and then holds en1, en2 and
    # B_1 low. The order is judged after a release (a dip), not from the forced start.
    runs = []
    for k in asserted:
        if runs and runs[-1][-1] == k - 1:
            runs[-1].append(k)
        else:
            runs.append([k])
    checker = Checker(found)
    for number, periods_held in enumerate(runs):
        for k in periods_held:
            period = found[k]
            drained = k - periods_held[0] >= DRAIN
            logic = min(vdd[np.searchsorted(time, period.start)], vdd[np.searchsorted(time, period.stop) - 1]) > LOGIC_VDD
            if drained and logic and (period.levels["en1"] or period.levels["en2"] or period.levels["b1"]):
                violations.append((period.start, f"en1, en2 or B_1 high {DRAIN} periods into the power-on reset"))
            draining = any(found[k - 1].levels[name] for name in ("en1", "en2", "b1", "b2"))
            if number > 0 and k > periods_held[0] and logic and draining:
                checker.period(k, False, resetting=True)

    # After each release, every SPDT is written reset before a clock runs, and then the rules
    # of a change from 11 hold until the code is reached.
    code = found[-1].code
    for first in lets_go:
        last = next((k - 1 for k in asserted if k > first), len(found) - 1)
        starts = [k for k in range(first, last + 1) if found[k].levels["en1"] or found[k].levels["en2"]]
        before = starts[0] if starts else last + 1
        for spdt in SPDTS:
            if not any(found[k].writes[spdt] == "reset" for k in range(first + 1, before)):
                violations.append((found[first].start, f"{spdt} is not written reset after the power-on reset"))
            if not any(found[k].writes[spdt] == "set" for k in asserted + [first] if k <= first):
                violations.append((found[first].start, f"{spdt} is not written set while the power-on reset holds"))
        # the registers take the release at the end of its period, and the refresh follows
        for k in range(first + 2, last + 1):
            checker.period(k, False)
    violations += checker.violations

    # the code reached, and how long after VDD last passed 3.0 V
    reached = _reached(found, code)
    if reached is None:
        violations.append((found[-1].start, f"code {code} is not reached"))
        reach_time = np.nan
    else:
        reach_time = found[reached].start
    passes = time[1:][(vdd[1:] >= TIME_FROM_VDD) & (vdd[:-1] < TIME_FROM_VDD)]
    if not len(passes):
        raise InputError(f"VDD never rises through {TIME_FROM_VDD} V")
    # VDD where the detector lets go, each time it does
    vlow = traces["v(xsel.vlow)"] - vdd / 2
    _, at, rising = crossings(time, vlow, 0.0)
    release_v = [float(np.interp(edge, time, vdd)) for edge in at[~rising] if edge > release]
    if not release_v:
        raise InputError("the detector of the power-on reset never lets go")
    figures = {
        "forced_errors": forced_errors,
        "violations": len(violations),
        "release_min_v": min(release_v),
        "release_max_v": max(release_v),
        "time_to_code_us": 1e6 * (reach_time - passes[-1]),
    }
    return figures, violations
