# Phase and runt measures of the clkgen

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from manystage.errors import InputError
from manystage.measure import phases, spice
from manystage.measure.__main__ import main
from manystage.sim import ngspice

CELLS = (CASES / "phases_clkgen.spice").read_text()
GAPS = {"g13": 0.29, "g31": 0.8, "g24": 0.5, "g42": 0.6}
START = {"runt": 0, "blip": 0, "enable": 3.3}
PAIRS = {"g13": "gap_13_ns", "g31": "gap_31_ns", "g24": "gap_24_ns", "g42": "gap_42_ns"}


def simulate(folder, deck="phases_four.sp", text=None, **params):
    """Run a case deck with its parameters, the gaps in ns and the rest in volts."""
    values = {**(GAPS if deck == "phases_four.sp" else START), **params}
    header = ".param " + " ".join(f"{name}={value}{'n' if name in GAPS else ''}" for name, value in values.items())
    print(f"{deck} with {header}")
    ngspice.run(text or (CASES / deck).read_text(), folder, CELLS, header + "\n")
    return folder


def measure(folder, capsys, command="phases"):
    status = main([command, "--cell", "clkgen", "--raw", "phases.raw", "--dir", str(folder)])
    out, err = capsys.readouterr()
    print(out, err)
    return status, spice.figures(out), out, err


def fails(folder, capsys, says, command="phases"):
    status, _, _, err = measure(folder, capsys, command)
    assert status == 2
    assert len(err.strip().splitlines()) == 1
    assert says in err


@pytest.fixture(scope="module")
def four(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("phases") / "four")


@pytest.fixture
def four_copy(four, tmp_path):
    return shutil.copytree(four, tmp_path / "four")


def test_gap_and_duty_against_hand_calculation(four):
    # PWL corners of the first period: clk repeats every 50 ns, ph1 rises over 5.5 to 5.7 ns and
    # falls over 29.0 to 29.2 ns, ph3 rises over 29.29 to 29.49 ns, ph2 falls over 54.0 to 54.2 ns
    # and ph4 falls in 0.5 ns
    ph1_rise = (5.5 + 5.7) / 2
    ph1_fall = (29.0 + 29.2) / 2
    ph3_rise = (29.29 + 29.49) / 2
    ph2_fall = (54.0 + 54.2) / 2
    gap = ph3_rise - ph1_fall
    duty = 100 * (ph1_fall - ph1_rise) / 50.0
    underlap = (ph1_rise + 50.0) - ph2_fall
    edge = 0.8 * 0.5
    print(f"hand: gap_13 {gap:.4f} ns, duty1 {duty:.4f} %, underlap {underlap:.4f} ns, edge {edge:.4f} ns")

    result = subprocess.run(
        [sys.executable, "-m", "manystage.measure", "phases", "--cell", "clkgen", "--raw", "phases.raw",
         "--dir", str(four)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(result.stdout, result.stderr)
    figures = spice.figures(result.stdout)
    assert result.returncode == 0
    assert figures["gap_13_ns"] == pytest.approx(0.29, abs=0.005)
    assert figures["gap_13_ns"] == pytest.approx(gap, abs=1e-3)
    assert figures["duty1_pct"] == pytest.approx(duty, abs=1e-3)
    assert figures["duty2_pct"] == pytest.approx(duty, abs=1e-3)
    assert figures["underlap_ns"] == pytest.approx(underlap, abs=1e-3)
    assert figures["edge_ns"] == pytest.approx(edge, abs=1e-3)
    assert figures["gap_min_ns"] == pytest.approx(gap, abs=1e-3)
    assert "least ph1 fall to ph3 rise 0.2900 ns" in result.stdout


@pytest.mark.parametrize("pair, gap", [("g13", -0.3), ("g13", 0.3), ("g42", -0.2), ("g42", 0.2)])
def test_gap_sign_in_both_orders(tmp_path, capsys, pair, gap):
    values = {**GAPS, pair: gap}
    status, figures, _, _ = measure(simulate(tmp_path / "run", **values), capsys)
    assert status == 0
    assert figures[PAIRS[pair]] == pytest.approx(gap, abs=0.005)
    assert figures["gap_min_ns"] == pytest.approx(min(values.values()), abs=0.005)


@pytest.mark.parametrize("gaps", [(0.4, 0.5, 0.6, 0.7), (0.7, 0.6, 0.5, 0.4), (0.6, 0.4, 0.7, 0.5)])
def test_least_gap_and_its_pair_in_either_order(tmp_path, capsys, gaps):
    values = dict(zip(PAIRS, gaps))
    status, figures, _, _ = measure(simulate(tmp_path / "run", **values), capsys)
    assert status == 0
    for pair, gap in values.items():
        assert figures[PAIRS[pair]] == pytest.approx(gap, abs=0.005)
    assert figures["gap_min_ns"] == pytest.approx(0.4, abs=0.005)


def test_least_gap_over_cycles_in_both_orders():
    opening = np.array([10.0, 60.0, 110.0])
    for closing, at in ((np.array([10.5, 60.2, 110.4]), 60.0), (np.array([10.2, 60.5, 110.4]), 10.0)):
        found, lonely = phases.match(opening, closing, 25.0, 0.0, 140.0)
        least = min(found, key=lambda gap: gap.seconds)
        print(f"closing {closing}: least {least}")
        assert lonely is None
        assert least.seconds == pytest.approx(0.2)
        assert least.at == at


def test_runt_one_step_wide_is_counted(tmp_path, capsys):
    status, figures, out, _ = measure(simulate(tmp_path / "run", "phases_start.sp", runt=3.3), capsys, "runts")
    assert status == 0
    assert figures["runts"] == 1
    assert figures["runt_worst_ns"] == pytest.approx(0.1, abs=1e-3)
    assert "first runt on ph3 at 0.314950 us, 0.1000 ns wide" in out


def test_long_first_pulse_is_no_runt(tmp_path, capsys):
    # ph1's first pulse is 29 ns against a median of 23.5 ns
    status, figures, out, _ = measure(simulate(tmp_path / "run", "phases_start.sp"), capsys, "runts")
    assert status == 0
    assert figures["runts"] == 0
    assert figures["runt_worst_ns"] == pytest.approx(23.5, abs=1e-3)
    assert "no runt in 16 pulses" in out


def test_first_ph1_counts_clock_rises_from_en(tmp_path, capsys):
    # en crosses at 60.1 ns, clk rises at 105.1 and 155.1 ns, and ph1 at 155.6 ns
    status, figures, _, _ = measure(simulate(tmp_path / "run", "phases_start.sp"), capsys, "runts")
    assert status == 0
    assert figures["first_ph1"] == 2


def test_excursion_under_half_vdd_is_a_runt(tmp_path, capsys):
    # ph4 peaks at 1 V over 289.5 to 290.5 ns, 0.67 ns over vdd/10
    folder = simulate(tmp_path / "run", "phases_start.sp", runt=3.3, blip=1.0)
    status, figures, out, _ = measure(folder, capsys, "runts")
    assert status == 0
    assert figures["runts"] == 2
    assert figures["runt_worst_ns"] == pytest.approx(0.1, abs=1e-3)
    assert "first runt on ph4 at 0.289665 us, 0.6700 ns over 0.33 V" in out


def test_missing_phase_trace_fails(tmp_path, capsys):
    text = (CASES / "phases_four.sp").read_text().replace(" v(ph3)", "")
    folder = simulate(tmp_path / "run", text=text)
    fails(folder, capsys, "phases.raw: no v(ph3), the ph3 net of xdut in")
    fails(folder, capsys, "phases.raw: no v(ph3), the ph3 net of xdut in", "runts")


def test_garbled_raw_fails(four_copy, capsys):
    path = four_copy / "phases.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 8", b"No. Variables: x"))
    fails(four_copy, capsys, "phases.raw: unreadable raw file")


def test_truncated_raw_fails(four_copy, capsys):
    # the raw reader takes its data lazily, so only reading a trace meets the cut
    path = four_copy / "phases.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    fails(four_copy, capsys, "phases.raw: unreadable raw file")


def test_log_without_window_fails(four_copy, capsys):
    log = four_copy / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("window")))
    fails(four_copy, capsys, "run.log names no 'window START STOP' line")


def test_short_window_fails(four_copy, capsys):
    # two clk rises (105.1 and 155.1 ns) make one whole period
    (four_copy / "run.log").write_text("window 6e-08 1.8e-07\n")
    fails(four_copy, capsys, "run.log line 1: window 6e-08 to 1.8e-07 s holds fewer than two whole periods of clk")


def test_edge_without_partner_fails(tmp_path, capsys):
    # ph3 skips the cycle after ph1's long first pulse
    folder = simulate(tmp_path / "run", "phases_start.sp")
    (folder / "run.log").write_text("window 1.5e-07 4.2e-07\n")
    fails(folder, capsys, "ph1 fall at 0.184600 us has no ph3 rise within half a clock period")


def test_run_without_en_rise_fails(tmp_path, capsys):
    folder = simulate(tmp_path / "run", "phases_start.sp", enable=0)
    fails(folder, capsys, "phases.raw, xdut: v(en) never rises through 1.65 V", "runts")


def test_phase_with_two_pulses_fails():
    time = np.linspace(0.0, 100e-9, 1001)
    square = np.where((time % 20e-9) < 10e-9, 3.3, 0.0)
    waves = {port: (f"v({port})", square) for port in ("clk", "en", "ph1", "ph2", "ph3", "vdd")}
    waves["vdd"] = ("v(vdd)", np.full(len(time), 3.3))
    waves["ph4"] = ("v(ph4)", np.where((time > 30e-9) & (time < 70e-9) & (square == 0.0), 3.3, 0.0))
    with pytest.raises(InputError, match="ph4 has 2 whole pulses at 1.65 V, fewer than three"):
        phases.runts(time, waves)
