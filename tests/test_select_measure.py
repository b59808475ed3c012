# select measure tests

import numpy as np
import pytest

from manystage.errors import InputError
from manystage.measure import select
from manystage.measure.__main__ import main

PERIOD = 50e-9
NAMES = ("b1", "en1", "c1", "b2", "en2", "c2")

# Period states (B_1, en1, C_1, B_2, en2, C_2) of changes as the select datasheet gives them
ENABLE_1 = ["000000", "100000", "110000", "110000", "111000", "111000"]
BYPASS_1 = ["111000", "101000", "100000", "100000", "000000", "000000"]
DOMINO = ["111111", "101111", "100111", "100111", "000010", "000110", "000110", "000111", "000111"]
THROUGH = ["000111", "000101", "000100", "000100", "000000", "100000", "110000", "110000", "111000", "111100", "111110",
           "111110", "111111", "111111"]
# 00 to 01: stage 2 bypassed first, C_1 written again beneath it
REWRITE = ["111111", "111101", "111100", "110100", "110000", "111000", "111000"]


def build(codes, states):
    """Periods with every write repeated in each period, as select sends them."""
    found = []
    for k, (code, state) in enumerate(zip(codes, states)):
        levels = dict(zip(NAMES, (int(bit) for bit in state)))
        writes = {spdt: "set" if levels[spdt] else "reset" for spdt in select.SPDTS}
        found.append(select.Period(k * PERIOD, (k + 1) * PERIOD, code, levels, writes))
    return found


def judge(old, new, states):
    found = build([old] + [new] * (len(states) - 1), states)
    checker = select.Checker(found)
    for change in select.changes(found):
        checker.change(change)
    texts = [text for _, text in checker.violations]
    print(f"{old} to {new}: {len(found)} periods, violations {texts}, set waits {checker.set_waits},"
          f" rail waits {checker.lower_waits}, domino waits {checker.domino_waits}")
    return checker, texts


def test_enable_and_bypass_clean():
    checker, texts = judge("11", "01", ENABLE_1)
    assert texts == [] and checker.set_waits == [2.5]
    checker, texts = judge("01", "11", BYPASS_1)
    assert texts == [] and checker.lower_waits == [2.0]


def test_domino_clean():
    checker, texts = judge("00", "10", DOMINO)
    assert texts == [] and checker.domino_waits == [1.0, 2.0]


def test_through_11_clean():
    checker, texts = judge("10", "00", THROUGH)
    assert texts == [] and checker.set_waits == [2.5, 2.5]


def test_set_one_period_early_fails():
    # C_1 set 1.5 periods after en1 rises, half a period under the wait
    _, texts = judge("11", "01", ["000000", "100000", "110000", "111000", "111000"])
    assert any("C_1 set 1.5 periods" in text for text in texts)


def test_rail_lowered_with_the_reset_fails():
    _, texts = judge("01", "11", ["111000", "101000", "000000", "000000"])
    assert any("lowered 0 periods" in text for text in texts)


def test_rail_lowered_three_periods_late_fails():
    _, texts = judge("01", "11", ["111000", "101000", "100000", "100000", "100000", "000000"])
    assert any("lowered 3 periods" in text for text in texts)


def test_rail_lowered_one_period_after_passes():
    checker, texts = judge("01", "11", ["111000", "101000", "100000", "000000", "000000"])
    assert texts == [] and checker.lower_waits == [1.0]


def test_rewrite_of_c1_clean():
    checker, texts = judge("00", "01", REWRITE)
    assert texts == [] and checker.set_waits == [2.5]


def test_both_stages_bypassed_together_fails():
    # 00 to 11 with stage 1 leaving before stage 2's rail is down
    _, texts = judge("00", "11", ["111111", "101101", "100100", "100100", "000000", "000000"])
    assert "en1 falls while stage 2 is not bypassed" in texts


def test_stage_1_under_stage_2_fails():
    # 10 to 00 with stage 1 enabled before stage 2 is bypassed (DR7-1)
    _, texts = judge("10", "00", ["000111", "100111", "110111", "111111", "111111"])
    assert "en1 rises while stage 2 is not bypassed" in texts
    assert any("does not pass through 11" in text for text in texts)


def test_stage_2_before_stage_1_settles_fails():
    # both orders of en2 and the set of C_1: en2 first fails, C_1 first passes
    _, texts = judge("11", "00", ["000000", "100000", "110000", "110100", "110110", "111110", "111111", "111111"])
    assert "en2 rises while stage 1 moves" in texts
    _, texts = judge("11", "00", ["000000", "100000", "110000", "110000", "111100", "111110", "111110", "111111", "111111"])
    assert texts == []


def test_clock_before_rail_fails():
    # both orders of B_1 and en1: the clock first fails
    _, texts = judge("11", "01", ["000000", "010000", "110000", "110000", "111000", "111000"])
    assert any("en1 rises without its rail" in text for text in texts)


def test_domino_that_stops_en2_fails():
    _, texts = judge("00", "10", ["111111", "101111", "100111", "100101", "000000", "000100", "000110", "000110", "000111"])
    assert "en2 stops in the domino" in texts


def test_domino_out_of_order_fails():
    # C_2 written back one period after B_2, under the domino's two-period wait
    _, texts = judge("00", "10", ["111111", "101111", "100111", "100111", "000010", "000110", "000111", "000111"])
    assert any("out of order" in text for text in texts)


def test_c2_reset_under_set_c1_fails():
    # 00 to 01 by bypassing stage 2 alone, which lifts O1 under a set C_1 (DR7-3)
    _, texts = judge("00", "01", ["111111", "111101", "111100", "111100", "111000", "111000"])
    assert "C_2 reset under a set C_1 that is not written again" in texts


def test_wrong_end_fails():
    _, texts = judge("11", "01", ["000000", "100000", "110000", "110000", "110000", "110000"])
    assert any("not code 01" in text for text in texts)


def test_set_and_reset_in_one_period_fails():
    found = build(["11", "01", "01"], ["000000", "100000", "100000"])
    found[2].writes["c1"] = "both"
    checker = select.Checker(found)
    checker.period(2, False)
    assert "set and reset of c1 in one period" in [text for _, text in checker.violations]


def waves(length=2000, step=0.1e-9):
    time = np.arange(length) * step
    base = {name: np.zeros(length) for name in select.NEEDED}
    base["vdd"] = np.full(length, 3.3)
    return time, base


def test_overlap_and_pulses():
    time, wave = waves()
    wave["set_c1"][100:400] = 3.3
    wave["reset_c1"][390:700] = 3.3
    overlap = select.overlap(time, wave)
    widths = select.pulse_widths(time, wave)
    print(f"overlap {overlap * 1e9:.2f} ns, widths {[round(w * 1e9, 2) for w in widths]} ns")
    assert overlap == pytest.approx(0.9e-9, abs=0.05e-9)
    assert sorted(round(w * 1e9, 1) for w in widths) == [30.0, 31.0]


def test_no_overlap_when_apart():
    time, wave = waves()
    wave["set_c1"][100:400] = 3.3
    wave["reset_c1"][401:700] = 3.3
    assert select.overlap(time, wave) == 0.0


def test_en_delay_takes_the_last_fall():
    time, wave = waves()
    wave["en1"][520:] = 3.3
    falls = np.array([10e-9, 50e-9])
    delays = select.en_delays(time, wave, falls)
    print(f"en delays {[round(d * 1e9, 2) for d in delays]} ns")
    assert delays == [pytest.approx(1.95e-9, abs=0.06e-9)]


def test_missing_trace_fails():
    time, wave = waves()
    traces = {"time": time} | {f"v({name})": value for name, value in wave.items() if name != "en2"}
    with pytest.raises(InputError, match="no trace of en2"):
        select.sequence(traces)


def test_missing_and_garbled_raw_fail(tmp_path, capsys):
    assert main(["sequence", "--raw", str(tmp_path / "none.raw")]) == 2
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 3\nthis is not a raw file\n")
    assert main(["sequence", "--raw", str(garbled)]) == 2
    err = capsys.readouterr().err
    print(err)
    assert err.count("manystage measure:") == 2


def power_trace(sets_in_reset=True, late_en=False, dip=True):
    """A synthetic power-on run at code 11: VDD ramps, dips and returns, and select does nothing
    but its refresh, set while the reset holds and reset after it."""
    step = 0.5e-9
    time = np.arange(0, 3.4e-6, step)
    vdd = np.interp(time, [0, 1e-6, 1.5e-6, 2e-6, 2.2e-6, 2.7e-6, 3.4e-6],
                    [0, 3.3, 3.3, 1.0 if dip else 3.3, 1.0 if dip else 3.3, 3.3, 3.3])
    phase = (time % PERIOD) / PERIOD
    # clk falls at each whole period and is high in the second half
    clk = np.where(phase >= 0.5, vdd, 0.0)
    vlow = np.where(vdd < 2.1, vdd, 0.0)
    # the reset holds two periods past the detector, while the refresh is written
    held = np.convolve(vlow > 0, np.ones(int(2 * PERIOD / step)), mode="full")[:len(time)] > 0
    por = np.where(held & (time > 0.3e-6), vdd, 0.0)
    traces = {"time": time, "v(vdd)": vdd, "v(clk)": clk, "v(d1)": vdd, "v(d2)": vdd,
              "v(xsel.por)": por, "v(xsel.vlow)": vlow}
    for name in ("en1", "en2", "b1"):
        traces[f"v({name})"] = np.zeros(len(time))
    if late_en:
        inside = (time > 2.38e-6) & (time < 2.44e-6)
        traces["v(en1)"] = np.where(inside, vdd, 0.0)
    high = clk > vdd / 2
    for spdt in select.SPDTS:
        traces[f"v(set_{spdt})"] = np.where(high & (por > 0) & sets_in_reset, vdd, 0.0)
        traces[f"v(reset_{spdt})"] = np.where(high & (por == 0), vdd, 0.0)
    return traces


def test_power_on_clean():
    figures, violations = select.power_on(power_trace(), 0.3e-6, {})
    print(figures, violations)
    assert violations == [] and figures["forced_errors"] == 0
    # counted from VDD's second pass of 3.0 V, not its first at 0.91 us
    assert -0.3 < figures["time_to_code_us"] < 0.3
    assert 2.0 < figures["release_max_v"] < 2.2


def test_power_on_without_the_refresh_fails():
    _, violations = select.power_on(power_trace(sets_in_reset=False), 0.3e-6, {})
    texts = [text for _, text in violations]
    print(texts)
    assert "c1 is not written set while the power-on reset holds" in texts


def test_power_on_with_en_late_in_the_reset_fails():
    _, violations = select.power_on(power_trace(late_en=True), 0.3e-6, {})
    texts = [text for _, text in violations]
    print(texts)
    assert any("high 8 periods into the power-on reset" in text for text in texts)


def test_power_on_forced_node_lost_fails():
    traces = power_trace()
    traces["v(xsel.rail1)"] = np.zeros(len(traces["time"]))
    figures, _ = select.power_on(traces, 0.3e-6, {"xsel.rail1": 1})
    assert figures["forced_errors"] == 1
    figures, _ = select.power_on(traces, 0.3e-6, {"xsel.rail1": 0})
    assert figures["forced_errors"] == 0


def test_power_on_missing_detector_fails():
    traces = power_trace()
    del traces["v(xsel.vlow)"]
    with pytest.raises(InputError, match="xsel.vlow"):
        select.power_on(traces, 0.3e-6, {})
