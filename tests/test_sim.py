# manystage sim

import csv
import json
import os
import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from manystage import cli
from manystage.errors import InputError
from manystage.sim import batch

CONFIGS = CASES / "sim"
FIXTURE = ROOT / "tests" / "fixtures" / "stage_values.csv"

STAND_IN = """#!{python}
import json, os, shutil, sys, time
from pathlib import Path

words = sys.argv[1:]
with open(os.environ["STANDIN_CALLS"], "a") as stream:
    stream.write(json.dumps(words) + "\\n")
out = Path(words[words.index("--out") + 1])
corners = words[words.index("--corner") + 1].split(",")
benches = words[2:words.index("--corner")]
hold = float(os.environ.get("STANDIN_HOLD", "0"))

# empty the output folder late, as signoff does after reading the configuration
time.sleep(hold / 3)
shutil.rmtree(out, ignore_errors=True)

held = []
for bench in benches:
    for corner in corners:
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True)
        for name in ("run.log", "post.log"):
            stream = open(folder / name, "w")
            if hold and not held:
                held.append(stream)
            else:
                stream.close()
time.sleep(hold)
for stream in held:
    stream.close()

if os.environ.get("STANDIN_VALUES"):
    shutil.copy(os.environ["STANDIN_VALUES"], out / "spec" / "values.csv")
print("stand-in for signoff sim")
sys.exit(int(os.environ.get("STANDIN_STATUS", "0")))
"""

PAIR_VALUES = """row,where,value,unit,netlist
fast_gain,mos_tt vin=3.3,41.5,dB,schematic
fast_gain_goal,mos_tt vin=3.3,41.5,dB,schematic
fast_gain,mos_ss vin=3.3,38.25,dB,schematic
fast_gain_goal,mos_ss vin=3.3,38.25,dB,schematic
slow_delay,mos_tt vin=3.3,2.5,ns,schematic
slow_delay,mos_ss vin=3.3,3.75,ns,schematic
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A signoff on PATH that records its calls, writes run folders and leaves the values it is given."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(STAND_IN.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STANDIN_CALLS", str(tmp_path / "calls.jsonl"))
    monkeypatch.delenv("STANDIN_VALUES", raising=False)
    monkeypatch.delenv("STANDIN_STATUS", raising=False)
    monkeypatch.delenv("STANDIN_HOLD", raising=False)
    return tmp_path


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def arguments(tmp_path, **changes):
    given = dict(bench="fast,slow", corners="mos_tt,mos_ss", at=[], extracted=False, jobs="2",
                 out=str(tmp_path / "sim"), kit="ihp-sg13g2")
    return Namespace(**(given | changes))


def calls(tmp_path):
    path = tmp_path / "calls.jsonl"
    return [json.loads(line) for line in path.read_text().splitlines()] if path.exists() else []


def pair_cell(corners=("mos_tt", "mos_ss")):
    (cell,) = batch.plan(["fast", "slow"], list(corners), CONFIGS)
    return cell


# values.csv

def test_values_of_a_real_run_are_read():
    print("reading the values of a real stage run")
    (cell,) = batch.plan(["stage"], ["mos_tt", "mos_ss", "mos_ff"], Path("signoff"))
    results = batch.read_values(FIXTURE, cell, ["mos_tt", "mos_ss", "mos_ff"])
    assert len(results) == 18
    drop = [result for result in results if result["figure"] == "drop_v" and result["corner"] == "mos_ss"]
    assert [(result["parameters"], result["value"], result["unit"]) for result in drop] == [
        ("vin=3.3", "0.41979", "V"), ("vin=6.6", "0.41979", "V")]
    assert {result["bench"] for result in results} == {"stage"}
    assert {result["rows"] for result in results} == {"overstress_vterm", "stage_drop", "stage_efficiency"}


def test_rows_that_read_one_figure_share_a_line(tmp_path):
    print("reading two rows on fast.gain_db")
    results = batch.read_values(values_file(tmp_path, PAIR_VALUES), pair_cell(), ["mos_tt", "mos_ss"])
    gains = [result for result in results if result["figure"] == "gain_db"]
    assert [(result["corner"], result["rows"]) for result in gains] == [
        ("mos_tt", "fast_gain fast_gain_goal"), ("mos_ss", "fast_gain fast_gain_goal")]
    assert len(results) == 4


def test_mismatch_statistics_keep_their_place(tmp_path):
    print("reading a row with a statistic over samples")
    text = PAIR_VALUES + "slow_delay,\"mos_tt, mean of 30 samples\",2.75,ns,schematic\n"
    results = batch.read_values(values_file(tmp_path, text), pair_cell(), ["mos_tt", "mos_ss"])
    assert ("mos_tt", "mean of 30 samples", "2.75") in [(r["corner"], r["parameters"], r["value"]) for r in results]


@pytest.mark.parametrize("text, says", [
    ("", "not a values table"),
    ("row,where,value\nfast_gain,mos_tt,1,dB,schematic\n", "not a values table"),
    ("row,where,value,unit,netlist\nfast_gain,mos_tt vin=3.3,4l.5,dB,schematic\n", "not a value"),
    ("row,where,value,unit,netlist\nfast_gain,mos_tt vin=3.3,41.5\n", "columns"),
    ("row,where,value,unit,netlist\nfast_gain,mos_tt vin=3.3,41.5,dB,schematic,extra\n", "columns"),
    ("row,where,value,unit,netlist\nnot_a_row,mos_tt vin=3.3,41.5,dB,schematic\n", "not a row of"),
    ("row,where,value,unit,netlist\nfast_gain,mos_ff vin=3.3,41.5,dB,schematic\n", "none of the corners"),
    ("row,where,value,unit,netlist\nfast_gain,,41.5,dB,schematic\n", "none of the corners"),
], ids=["empty", "short header", "bad number", "short line", "long line", "unknown row", "unknown corner", "no place"])
def test_garbled_values_fail(tmp_path, text, says):
    print(f"reading a garbled values table ({says})")
    with pytest.raises(InputError, match=says):
        batch.read_values(values_file(tmp_path, text), pair_cell(), ["mos_tt", "mos_ss"])


def test_missing_values_file_fails(tmp_path):
    print("reading a values table that is not there")
    with pytest.raises(InputError, match="cannot read"):
        batch.read_values(tmp_path / "values.csv", pair_cell(), ["mos_tt", "mos_ss"])


@pytest.mark.parametrize("drop, missing", [
    ("slow_delay,mos_ss vin=3.3,3.75,ns,schematic\n", "slow at mos_ss"),
    ("fast_gain,mos_tt vin=3.3,41.5,dB,schematic\nfast_gain_goal,mos_tt vin=3.3,41.5,dB,schematic\n", "fast at mos_tt"),
], ids=["slow at mos_ss", "fast at mos_tt"])
def test_a_bench_and_corner_without_figure_fail(tmp_path, drop, missing):
    print(f"reading values with no figure of {missing}")
    text = PAIR_VALUES.replace(drop, "")
    with pytest.raises(InputError, match=f"no figure of {missing}$"):
        batch.read_values(values_file(tmp_path, text), pair_cell(), ["mos_tt", "mos_ss"])


def test_a_figure_that_is_not_finite_is_no_figure(tmp_path):
    print("reading values where slow at mos_ss is nan")
    text = PAIR_VALUES.replace("mos_ss vin=3.3,3.75", "mos_ss vin=3.3,nan")
    with pytest.raises(InputError, match="no figure of slow at mos_ss"):
        batch.read_values(values_file(tmp_path, text), pair_cell(), ["mos_tt", "mos_ss"])


# Command line values

@pytest.mark.parametrize("at", [["vin=3.3x"], ["vin"], ["=3.3"], ["vin="], ["vin=3.3,,6.6"], ["v in=3.3"],
                                ["vin=3.3", "vin=6.6"]],
                         ids=["suffix", "no value", "no name", "empty value", "empty entry", "space in name", "twice"])
def test_bad_at_fails(stand_in, at):
    print(f"running with --at {at}")
    with pytest.raises(InputError, match="--at"):
        batch.run(arguments(stand_in, at=at), CONFIGS)
    assert calls(stand_in) == []


@pytest.mark.parametrize("jobs", ["0", "-1", "1.5", "x", ""])
def test_jobs_that_are_no_positive_whole_number_fail(stand_in, jobs):
    print(f"running with -j {jobs!r}")
    with pytest.raises(InputError, match="^-j: not a positive whole number"):
        batch.run(arguments(stand_in, jobs=jobs), CONFIGS)
    assert calls(stand_in) == []


def test_one_job_is_enough():
    print("reading -j 1 and --at with suffixes")
    assert batch.whole("1", "-j") == 1
    assert batch.conditions(["vin=3.3,6.6", "fclk=20M", "iload=200u"]) == ["vin=3.3,6.6", "fclk=20000000", "iload=0.0002"]


def test_unknown_bench_fails(stand_in):
    print("running an unknown bench")
    with pytest.raises(InputError, match="^unknown bench nosuch "):
        batch.run(arguments(stand_in, bench="fast,nosuch"), CONFIGS)
    assert calls(stand_in) == []


def test_bench_not_built_names_its_pending_rows(stand_in):
    # a row reads the bench "later", which no configuration holds; the pending list names one of its two rows
    print("running a bench that rows read but no configuration holds yet")
    configs = stand_in / "configs"
    configs.mkdir()
    (configs / "pair.toml").write_text((CONFIGS / "pair.toml").read_text() + (
        '\n[[spec]]\nname = "later_gain"\nfigure = "later.gain_db"\nmin = 1\n'
        '\n[[spec]]\nname = "later_delay"\nfigure = "later.delay_ns"\nmax = 1\n'
        '\n[[spec]]\nname = "pair_area"\nfigure = "pair.area_um2"\nmax = 1\n'))
    (configs / "pending").write_text("# open\npair:spec:later_gain    not built yet\n")
    with pytest.raises(InputError) as raised:
        batch.run(arguments(stand_in, bench="later"), configs)
    print(raised.value)
    assert str(raised.value) == (f"bench later is not built yet; its rows stand in {configs / 'pending'}: pair:spec:later_gain; "
                                 f"and these are not in {configs / 'pending'}: pair:spec:later_delay")
    assert calls(stand_in) == []
    # a layout figure names a cell, not a bench
    with pytest.raises(InputError, match="^unknown bench pair "):
        batch.run(arguments(stand_in, bench="pair"), configs)


def test_unknown_corner_fails(stand_in):
    print("running at an unknown corner")
    with pytest.raises(InputError, match="pair.toml: unknown corner mos_ff"):
        batch.run(arguments(stand_in, corners="mos_tt,mos_ff"), CONFIGS)
    assert calls(stand_in) == []


def test_empty_name_fails(stand_in):
    print("running with an empty corner name")
    with pytest.raises(InputError, match="--corners: empty name"):
        batch.run(arguments(stand_in, corners="mos_tt,"), CONFIGS)


def test_bench_of_a_cell_without_configuration_fails(stand_in):
    print("running a bench whose cell has no configuration")
    with pytest.raises(InputError, match="orphan.toml: bench lonely names cell nocell, which the configuration does not hold"):
        batch.run(arguments(stand_in, bench="lonely"), CONFIGS)
    assert calls(stand_in) == []


def test_folder_without_configuration_fails(stand_in):
    print("running with no configuration at all")
    with pytest.raises(InputError, match="no sign-off configuration$"):
        batch.run(arguments(stand_in), stand_in / "bin")


def test_garbled_configuration_fails(stand_in):
    print("running with a configuration that is not TOML")
    configs = stand_in / "configs"
    configs.mkdir()
    (configs / "broken.toml").write_text("[[bench]\nname = \"fast\"\n")
    with pytest.raises(InputError, match="broken.toml: not TOML"):
        batch.run(arguments(stand_in), configs)


def test_missing_include_fails(stand_in):
    print("running with a configuration whose include is missing")
    configs = stand_in / "configs"
    configs.mkdir()
    (configs / "pair.toml").write_text('include = "tests/cases/sim/nosuch.limits.toml"\n')
    with pytest.raises(InputError, match="pair.toml: the included file tests/cases/sim/nosuch.limits.toml does not exist"):
        batch.run(arguments(stand_in), configs)


def test_bench_that_no_row_reads_fails(stand_in):
    print("running a bench that no row reads")
    with pytest.raises(InputError, match="no \\[\\[spec\\]\\] row reads a figure of bench unread"):
        batch.run(arguments(stand_in, bench="unread"), CONFIGS)


def test_bad_input_exits_with_status_2(stand_in, capsys):
    print("running the command line with an unknown bench")
    status = cli.main(["sim", "--bench", "nosuch", "--out", str(stand_in / "sim")])
    assert status == 2
    assert "manystage sim: unknown bench nosuch" in capsys.readouterr().err


# Calls of signoff

def test_two_benches_of_one_cell_make_one_call(stand_in, monkeypatch, capsys):
    print("running fast and slow of cell pair")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, PAIR_VALUES)))
    given = arguments(stand_in, at=["vin=3.3,6.6", "iload=200u"])
    assert batch.run(given, CONFIGS) == 0

    out = stand_in / "sim"
    assert calls(stand_in) == [[
        "sim", str(CONFIGS / "pair.toml"), "fast", "slow", "--corner", "mos_tt,mos_ss", "-j", "2",
        "--out", str(out / "pair"), "--schematic", "--at", "vin=3.3,6.6", "--at", "iload=0.0002"]]
    printed = capsys.readouterr().out
    assert "signoff: stand-in for signoff sim" in printed
    for label in ("fast mos_tt", "fast mos_ss", "slow mos_tt", "slow mos_ss"):
        assert f"sim: {label} ended" in printed

    with open(out / "results.csv") as stream:
        table = list(csv.DictReader(stream))
    assert [(row["bench"], row["corner"], row["figure"], row["value"]) for row in table] == [
        ("fast", "mos_tt", "gain_db", "41.5"), ("fast", "mos_ss", "gain_db", "38.25"),
        ("slow", "mos_tt", "delay_ns", "2.5"), ("slow", "mos_ss", "delay_ns", "3.75")]
    assert "signed off" not in printed.lower()


def test_table_follows_the_requested_order(stand_in, monkeypatch):
    print("running the corners in both orders")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, PAIR_VALUES)))
    for corners in (["mos_tt", "mos_ss"], ["mos_ss", "mos_tt"]):
        for benches in (["fast", "slow"], ["slow", "fast"]):
            batch.run(arguments(stand_in, bench=",".join(benches), corners=",".join(corners)), CONFIGS)
            with open(stand_in / "sim" / "results.csv") as stream:
                table = [(row["bench"], row["corner"]) for row in csv.DictReader(stream)]
            assert table == [(bench, corner) for bench in benches for corner in corners]


def test_extracted_runs_go_without_schematic(stand_in, monkeypatch):
    print("running on the extracted netlists")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, PAIR_VALUES)))
    batch.run(arguments(stand_in, extracted=True), CONFIGS)
    (call,) = calls(stand_in)
    assert "--schematic" not in call
    assert "--at" not in call


def test_progress_follows_the_runs(stand_in, monkeypatch, capsys):
    print("running with the first log held open for 1.5 s, over the folders of an earlier run")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, PAIR_VALUES)))
    monkeypatch.setenv("STANDIN_HOLD", "1.5")
    for bench in ("fast", "slow"):
        for corner in ("mos_tt", "mos_ss"):
            folder = stand_in / "sim" / "pair" / "spec" / bench / corner
            folder.mkdir(parents=True)
            for name in ("run.log", "post.log"):
                (folder / name).write_text("an earlier run\n")
                os.utime(folder / name, (0, 0))
            os.utime(folder, (0, 0))
    batch.run(arguments(stand_in), CONFIGS)
    ended = [line.split(" ended")[0] for line in capsys.readouterr().out.splitlines() if " ended after " in line]
    assert len(ended) == 4
    assert ended[-1] == "sim: fast mos_tt"


def test_a_missed_row_is_a_result(stand_in, monkeypatch):
    print("running where signoff exits 1")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, PAIR_VALUES)))
    monkeypatch.setenv("STANDIN_STATUS", "1")
    assert batch.run(arguments(stand_in), CONFIGS) == 1
    assert (stand_in / "sim" / "results.csv").is_file()


def test_missing_figure_fails_and_leaves_no_table(stand_in, monkeypatch):
    print("running where signoff leaves no figure of slow at mos_ss")
    text = PAIR_VALUES.replace("slow_delay,mos_ss vin=3.3,3.75,ns,schematic\n", "")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, text)))
    monkeypatch.setenv("STANDIN_STATUS", "1")
    table = stand_in / "sim" / "results.csv"
    table.parent.mkdir()
    table.write_text("an earlier table\n")
    with pytest.raises(InputError, match="no figure of slow at mos_ss"):
        batch.run(arguments(stand_in), CONFIGS)
    assert not table.exists()


@pytest.mark.parametrize("status", ["2", "3", "139"])
def test_signoff_that_crashes_fails(stand_in, monkeypatch, status):
    print(f"running where signoff exits {status}")
    monkeypatch.setenv("STANDIN_VALUES", str(values_file(stand_in, PAIR_VALUES)))
    monkeypatch.setenv("STANDIN_STATUS", status)
    with pytest.raises(InputError, match=f"signoff sim exited with status {status}$"):
        batch.run(arguments(stand_in), CONFIGS)
    assert not (stand_in / "sim" / "results.csv").exists()


def test_signoff_without_values_fails(stand_in):
    print("running where signoff writes no values")
    with pytest.raises(InputError, match="values.csv: signoff sim wrote no values"):
        batch.run(arguments(stand_in), CONFIGS)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    print("running with no signoff on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(InputError, match="^signoff: not found on PATH"):
        batch.run(arguments(tmp_path), CONFIGS)


# The real signoff

def test_stage_bench_on_the_schematic(tmp_path):
    print("running the stage bench at three corners through signoff sim (about 40 s)")
    out = tmp_path / "sim"
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run(
        [sys.executable, "-m", "manystage.cli", "sim", "--bench", "stage", "--corners", "mos_tt,mos_ss,mos_ff", "-j", "3",
         "--out", str(out)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600, check=False)
    print(done.stdout, done.stderr)
    assert done.returncode == 0

    with open(out / "results.csv") as stream:
        table = list(csv.DictReader(stream))
    corners = {row["corner"]: row for row in table if row["figure"] == "drop_v" and row["parameters"] == "vin=3.3"}
    assert list(corners) == ["mos_tt", "mos_ss", "mos_ff"]
    for row in corners.values():
        assert 0.2 < float(row["value"]) < 0.85
    assert "signed off" not in done.stdout.lower()
