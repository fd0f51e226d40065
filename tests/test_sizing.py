"""Sizing file tests."""

import pytest
import yaml

from arimul import sizing
from arimul.errors import InputError


@pytest.fixture
def good(root):
    return yaml.safe_load((root / "designs/ldo.sizing.yaml").read_text())


def test_default_sizing_loads_within_the_plan(root):
    s = sizing.load(root / "designs/ldo.sizing.yaml")
    assert 3 <= s["kx"] <= 5
    assert 0.5e-12 <= sizing.cc2_nominal(s) <= 2e-12

    # Keep the amplifier, (1 + Kx) times a tail of two diode currents, within 5.5 uA of mirrored current
    assert (1 + s["kx"]) * 2 * s["bias"]["i_m4_a"] <= 5.5e-6


def test_kx_must_equal_the_drawn_ratio(good):
    good["kx"] = 5
    with pytest.raises(InputError) as e:
        sizing.validate(good, "s.yaml")
    assert e.value.field == "kx" and "ratio" in e.value.reason


def test_native_outside_its_model_range_is_refused(good):
    good["devices"]["M10"] = {"model": "sky130_fd_pr__nfet_03v3_nvt", "w": 10e-6, "l": 0.45e-6, "nf": 1, "m": 1}
    with pytest.raises(InputError) as e:
        sizing.validate(good, "s.yaml")
    assert e.value.field == "devices.M10" and "range" in e.value.reason


def test_finger_just_under_042_um_is_refused(good):
    good["devices"]["M4"]["w"] = 0.82e-6
    good["devices"]["M4"]["nf"] = 2
    with pytest.raises(InputError) as e:
        sizing.validate(good, "s.yaml")
    assert e.value.field == "devices.M4"


def test_unknown_device_key(good):
    good["devices"]["M8"]["width"] = 2e-6
    with pytest.raises(InputError) as e:
        sizing.validate(good, "s.yaml")
    assert e.value.field == "devices.M8.width"


def test_missing_bias(good):
    del good["bias"]["i_m4_a"]
    with pytest.raises(InputError) as e:
        sizing.validate(good, "s.yaml")
    assert e.value.field == "bias.i_m4_a" and "missing" in e.value.reason
