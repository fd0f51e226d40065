"""ceq measure tests."""

import math

import pytest

from arimul import render, spice
from conftest import need

NAMES = ("ceq_dc_pf", "ceq_lf_pf", "fp_meas_hz")


def deck(network):
    """A deck of the shared measure on a network of known answer."""
    env = render.environment()
    text = ("* measure test\n" + network + "\n.control\n"
            "{% with points_per_decade=50, f_start='100', f_stop='1g' %}{% include 'ceq_measure.j2' %}{% endwith %}"
            "\n.endc\n.end\n")
    return env.from_string(text).render()


@pytest.mark.ngspice
def test_series_rc_of_known_pole(tmp_path):
    need("ngspice")
    r, c = 10e3, 5e-12                       # fp = 1 / (2 pi R C) = 3.1831 MHz
    v = spice.run(deck(f"vprobe probe 0 dc 0 ac 1\nr1 probe x {r}\nc1 x 0 {c}"), tmp_path, NAMES)

    # Hold each figure tight enough to catch a factor of 2, a swapped sign or the wrong edge
    assert v["ceq_dc_pf"] == pytest.approx(5.0, rel=1e-3)
    assert v["fp_meas_hz"] == pytest.approx(1 / (2 * math.pi * r * c), rel=0.01)
    assert v["ceq_lf_pf"] == pytest.approx(5.0 / 1.01, rel=0.01)


@pytest.mark.ngspice
def test_ideal_capacitor_value_and_no_pole(tmp_path):
    need("ngspice")
    with pytest.raises(spice.SimulationError) as e:
        spice.run(deck("vprobe probe 0 dc 0 ac 1\nc1 probe 0 2p"), tmp_path, NAMES)
    assert "fp_meas_hz" in str(e.value)
    # Check the capacitance's sign and scale
    v = spice.parse_prints((tmp_path / "deck.out").read_text(), ("ceq_dc_pf",))
    assert v["ceq_dc_pf"] == pytest.approx(2.0, rel=1e-3)
