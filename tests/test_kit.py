"""MiM capacitance tests."""

import math

import pytest

from arimul import kit, spice
from arimul.errors import InputError
from conftest import need

W = L = 22.2e-6


def test_corner_order():
    nom, high, low = (kit.mim_capacitance("sky130A", W, L, c) for c in ("nom", "high", "low"))
    assert low < nom < high
    assert high / nom == pytest.approx(1.12, abs=0.02) and low / nom == pytest.approx(0.88, abs=0.02)


def test_unknown_cap_corner_and_kit_are_refused():
    with pytest.raises(InputError):
        kit.mim_capacitance("sky130A", W, L, "typical")
    with pytest.raises(InputError) as e:
        kit.mim_capacitance("nokit", W, L, "nom")
    assert e.value.field == "kit"


@pytest.mark.ngspice
@pytest.mark.parametrize("section,cap", [("tt", "nom"), ("hh", "high"), ("ll", "low")])
def test_mim_against_ngspice(tmp_path, section, cap):
    # Measure the MiM in ngspice at the matching corner
    need("ngspice")
    deck = f"""* MiM capacitance at {section}
.lib {kit.model_lib('sky130A')} {section}
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=1
va a 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_f = -imag(i(va)) / (2 * pi * 1e6)
print c_f
.endc
.end
"""
    c = spice.run(deck, tmp_path, ("c_f",))["c_f"]

    # Compare with the kit's parameters
    assert kit.mim_capacitance("sky130A", W, L, cap) == pytest.approx(c, rel=2e-3)
    assert not math.isclose(c, 0.0)
