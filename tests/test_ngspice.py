# ============================================================================
# test_ngspice.py
# Reading printed values from ngspice logs
# ============================================================================

import pytest

from grats import ngspice


def test_printed_values():
    log = "Doing analysis\nron = 2.33640e+01\nronw = -1.2e3\n"
    assert ngspice.printed(log, ["ron", "ronw"]) == {"ron": 23.364, "ronw": -1200.0}


@pytest.mark.parametrize("log", ["", "ron = \n", "ronw = 12\n", "ron: 12\n"])
def test_missing_value_fails(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(log, ["ron"])


def test_garbled_value_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("ron = 2.3x4e+01\n", ["ron"])


def test_broken_deck_fails(sky130, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nX1 a b nomodel\n.control\nop\n.endc\n.end\n", tmp_path, sky130)
