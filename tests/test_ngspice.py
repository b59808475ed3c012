# ngspice runner failures

import pytest

from conftest import ROOT
from manystage.errors import InputError
from manystage.sim import ngspice


def test_a_run_that_errors_fails():
    deck = "broken deck\nR1 a 0 1k\nV1 a 0 dc 1\nX1 a 0 nosuchcell\n.control\nop\necho \"va_v = 1\"\n.endc\n.end\n"
    with pytest.raises(InputError, match="ngspice: Error"):
        ngspice.run(deck, ROOT / "build/tests/ngspice_error", header_text="")


def test_a_run_without_figures_fails():
    deck = "quiet deck\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\necho nothing to report\n.endc\n.end\n"
    with pytest.raises(InputError, match="printed no figure"):
        ngspice.run(deck, ROOT / "build/tests/ngspice_quiet", header_text="")


def test_a_run_with_a_figure_passes():
    deck = "divider\nR1 a b 1k\nR2 b 0 3k\nV1 a 0 dc 4\n.control\nop\necho \"vb_v = $&v(b)\"\n.endc\n.end\n"
    found = ngspice.run(deck, ROOT / "build/tests/ngspice_divider", header_text="")
    print(found)
    assert found["vb_v"] == pytest.approx(3.0)
