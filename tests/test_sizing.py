# Sizing file checks

import pytest

from conftest import CASES
from manystage import sizing
from manystage.errors import InputError


def test_committed_sizing_loads():
    data = sizing.load()
    assert "doubler_stage" in data["cells"]


@pytest.mark.parametrize("case, words", [
    ("short_switch.json", "mn_a: l_um 0.45 is below the rated 0.6 um"),
    ("pmos_just_short.json", "mp_d1b: l_um 0.49 is below the rated 0.5 um"),
    ("no_group.json", "mn_ga: field group missing"),
    ("missing_device.json", "device mp_b missing"),
    ("garbled.json", "garbled.json:2"),
])
def test_bad_sizing_is_refused(case, words):
    print(f"loading {case}")
    with pytest.raises(InputError, match=words):
        sizing.load(CASES / case)


def test_length_at_the_floor_passes(tmp_path):
    data = sizing.load()
    data["cells"]["doubler_stage"]["devices"]["mn_a"]["l_um"] = 0.6
    data["cells"]["doubler_stage"]["devices"]["mp_a"]["l_um"] = 0.5
    sizing.check(data, "in memory")


def test_missing_sizing_file():
    with pytest.raises(InputError, match="nofile.json"):
        sizing.load("nofile.json")


def test_unknown_group_is_refused():
    data = sizing.load()
    data["cells"]["doubler_stage"]["devices"]["mn_a"]["group"] = "substrate"
    with pytest.raises(InputError, match="not one of"):
        sizing.check(data, "in memory")
