"""Sizing file tests."""

import copy

import pytest
import yaml

from arimul import sizing, spice
from arimul.errors import InputError
from conftest import need

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_xhigh_po"
# Just past a bound, relative
PAST = 1e-3


@pytest.fixture
def good(root):
    return yaml.safe_load((root / "designs/ldo.sizing.yaml").read_text())


def refused(data):
    with pytest.raises(InputError) as e:
        sizing.validate(data, "s.yaml")
    print(f"refused: {e.value.field}: {e.value.reason}")
    return e.value


def with_device(data, device):
    data["devices"]["MX"] = device
    return data


def test_default_sizing_loads_within_the_plan(root):
    s = sizing.load(root / "designs/ldo.sizing.yaml")
    d = s["devices"]
    print(f"Kx {s['kx']}, i_m4 {s['bias']['i_m4_a'] * 1e6:.2f} uA, Cc2 {sizing.cc2_nominal(s) * 1e12:.4f} pF")

    # Hold the test cell to the generated sizes
    assert s["kx"] == 4
    for name, m in (("M4", 2), ("M8", 8)):
        assert d[name] == {"model": PFET, "w": 2e-6, "l": 2e-6, "nf": 1, "m": m}
    assert d["Cc2"] == {"model": MIM, "w": 7e-6, "l": 7e-6, "m": 1}
    assert sizing.cc2_nominal(s) == pytest.approx(0.1022e-12, rel=1e-3)
    assert s["bias"] == {"ibias_a": 0.3e-6, "i_m4_a": 0.3e-6}
    assert s["operating_point"] == {"n1_below_vin_v": 0.447}
    assert isinstance(s["figures"], dict) and isinstance(s["predictions"], dict)

    # Keep the amplifier within 5.5 uA of mirrored current
    # M9 (2 units) mirrors the IBIAS diode M14 (1 unit) into a tail of 0.6 uA, which M4 and M3 share.
    # M7 and M8 return Kx times it, so the amplifier draws (1 + 4) x 0.6 uA = 3.0 uA.
    assert d["M9"]["w"] == d["M14"]["w"] and d["M9"]["l"] == d["M14"]["l"]
    tail = s["bias"]["ibias_a"] * d["M9"]["m"] / d["M14"]["m"]
    assert tail == pytest.approx(2 * s["bias"]["i_m4_a"])
    assert (1 + s["kx"]) * tail == pytest.approx(3.0e-6)
    assert (1 + s["kx"]) * tail <= 5.5e-6


def test_figures_and_predictions_are_optional(good):
    del good["figures"], good["predictions"]
    assert sizing.validate(good, "s.yaml") is good


@pytest.mark.parametrize("key", ["figures", "predictions"])
def test_figures_and_predictions_must_be_mappings(good, key):
    good[key] = [1, 2]
    e = refused(good)
    assert e.field == key and "mapping" in e.reason


def test_kx_must_equal_the_drawn_ratio(good):
    good["kx"] = 5
    e = refused(good)
    assert e.field == "kx" and "ratio" in e.reason


@pytest.mark.parametrize("name", ["M4", "M8", "Cc2"])
def test_test_cell_devices_are_required(good, name):
    del good["devices"][name]
    e = refused(good)
    assert e.field == f"devices.{name}" and "missing" in e.reason


def test_cc2_must_be_a_mim(good):
    good["devices"]["Cc2"] = {"model": POLY, "w": 0.35e-6, "l": 7e-6, "segments": 1}
    e = refused(good)
    assert e.field == "devices.Cc2.model"


def test_made_up_kit_is_refused(good):
    good["kit"] = "nokit"
    e = refused(good)
    assert e.field == "kit" and "nokit" in e.reason


# Every bound of every model, as (model, field, bound, side). A transistor's w is held per finger from below
# and per instance from above.
BOUNDS = [(model, key[0], value, key.split("_")[1])
          for model, r in sizing.RANGES.items() for key, value in r.items() if key != "kind"]


def device_at(model, field, value):
    """A device of model in its range, with field set to value."""
    kind = sizing.RANGES[model]["kind"]
    base = {"w": 2e-6, "l": sizing.RANGES[model].get("l_min", 10e-6)}
    base[field] = value
    if kind == sizing.TRANSISTOR:
        return {"model": model, **base, "nf": 1, "m": 1}
    if kind == sizing.MIM:
        return {"model": model, **base, "m": 1}
    return {"model": model, **base, "segments": 1}


@pytest.mark.parametrize("model,field,bound,side", BOUNDS, ids=[f"{m[14:]}-{f}_{s}" for m, f, _, s in BOUNDS])
def test_just_past_each_bound_is_refused(good, model, field, bound, side):
    past = bound * (1 - PAST if side == "min" else 1 + PAST)
    e = refused(with_device(copy.deepcopy(good), device_at(model, field, past)))
    assert e.field == f"devices.MX.{field}"
    assert ("below" if side == "min" else "above") in e.reason

    # The bound itself is in the range
    sizing.validate(with_device(good, device_at(model, field, bound)), "s.yaml")


@pytest.mark.ngspice
def test_pfet_ends_at_1_mm_an_instance(good, tmp_path):
    """W 1000 um in 100 fingers simulates and W 1500 um in 150 fingers has no model bin in the kit."""
    need("ngspice")
    from arimul import kit

    # Run the kit's model at both widths
    def op(w_um, nf, folder):
        deck = (f"* pfet width\n.lib {kit.model_lib('sky130A')} tt\nvs s 0 1.8\n"
                f"xm 0 0 s s {PFET} w={w_um} l=1 nf={nf} m=1\n"
                ".control\nop\nlet id_a = -i(vs)\nprint id_a\n.endc\n.end\n")
        return spice.run(deck, tmp_path / folder, ("id_a",))["id_a"]
    assert op(1000, 100, "w1000") > 0
    with pytest.raises(spice.SimulationError) as e:
        op(1500, 150, "w1500")
    assert "could not find a valid modelname" in str(e.value)
    print("ngspice: W 1000 um nf 100 runs, W 1500 um nf 150 gives 'could not find a valid modelname'")

    # Hold the sizing to the same line
    sizing.validate(with_device(copy.deepcopy(good), {"model": PFET, "w": 1e-3, "l": 1e-6, "nf": 100, "m": 1}),
                    "s.yaml")
    e = refused(with_device(good, {"model": PFET, "w": 1.5e-3, "l": 1e-6, "nf": 150, "m": 1}))
    assert e.field == "devices.MX.w" and "instance" in e.reason


def test_pass_device_is_repeated_within_1_mm(root):
    mp = sizing.load(root / "designs/ldo.sizing.yaml")["devices"]["Mp"]
    print(f"Mp: {mp['m']} instances of {mp['w'] * 1e6:g} um, {sizing.total_width(mp) * 1e6:g} um in all")
    assert mp["w"] <= 1e-3 and sizing.total_width(mp) == pytest.approx(mp["w"] * mp["m"])


def test_finger_just_under_042_um_is_refused(good):
    good["devices"]["M4"]["w"] = 0.83e-6
    good["devices"]["M4"]["nf"] = 2
    e = refused(good)
    assert e.field == "devices.M4.w" and "finger" in e.reason


def test_native_outside_its_model_range_is_refused(good):
    good["devices"]["M10"] = {"model": NATIVE, "w": 10e-6, "l": 0.45e-6, "nf": 1, "m": 1}
    e = refused(good)
    assert e.field == "devices.M10.l" and "below" in e.reason


@pytest.mark.parametrize("side", [1.99e-6, 30.1e-6])
@pytest.mark.parametrize("field", ["w", "l"])
def test_mim_side_out_of_range(good, field, side):
    good["devices"]["Cz"][field] = side
    e = refused(good)
    assert e.field == f"devices.Cz.{field}"


def test_mim_takes_no_fingers(good):
    good["devices"]["Cc2"]["nf"] = 1
    e = refused(good)
    assert e.field == "devices.Cc2.nf" and "unknown" in e.reason


def test_xhigh_po_under_035_um_is_refused(good):
    good["devices"]["Rz"]["w"] = 0.34e-6
    e = refused(good)
    assert e.field == "devices.Rz.w" and "below" in e.reason


@pytest.mark.parametrize("segments", [0, 2.5, True, "4"])
def test_xhigh_po_segments_must_be_a_whole_number(good, segments):
    good["devices"]["Rf1"]["segments"] = segments
    e = refused(good)
    assert e.field == "devices.Rf1.segments" and "whole number" in e.reason


def test_xhigh_po_takes_no_multiplier(good):
    good["devices"]["Rf2"]["m"] = 2
    e = refused(good)
    assert e.field == "devices.Rf2.m" and "unknown" in e.reason


@pytest.mark.parametrize("device,key", [("M8", "width"), ("Cc2", "segments"), ("Rz", "nf")])
def test_unknown_device_key(good, device, key):
    good["devices"][device][key] = 1
    e = refused(good)
    assert e.field == f"devices.{device}.{key}" and "unknown" in e.reason


@pytest.mark.parametrize("group,key", [(None, "notes"), ("bias", "i_tail_a"), ("operating_point", "ng_v")])
def test_unknown_key(good, group, key):
    (good if group is None else good[group])[key] = 1.0
    e = refused(good)
    assert e.field == (key if group is None else f"{group}.{key}") and "unknown" in e.reason


@pytest.mark.parametrize("field", ["block", "kit", "kx", "bias", "devices", "operating_point",
                                   "bias.ibias_a", "bias.i_m4_a", "operating_point.n1_below_vin_v"])
def test_missing_field(good, field):
    *groups, key = field.split(".")
    del (good[groups[0]] if groups else good)[key]
    e = refused(good)
    assert e.field == field and "missing" in e.reason


@pytest.mark.parametrize("device,key", [("M4", "nf"), ("M8", "m"), ("Cc2", "m"), ("Rz", "segments"),
                                        ("Mp", "l"), ("Cz", "w"), ("M1", "model")])
def test_missing_device_field(good, device, key):
    del good["devices"][device][key]
    e = refused(good)
    assert e.field == f"devices.{device}.{key}" and "missing" in e.reason


@pytest.mark.parametrize("field,value", [
    ("kx", "4"), ("kx", True), ("bias.i_m4_a", -3e-7), ("bias.ibias_a", 0), ("block", 7),
    ("operating_point.n1_below_vin_v", "0.447"), ("devices", [1]), ("bias", 3e-7),
    ("devices.M4.w", "2u"), ("devices.M4.m", 2.0), ("devices.M4.nf", 0), ("devices.Cc2.l", None),
    ("devices.M1.model", 5),
])
def test_wrong_type(good, field, value):
    *groups, key = field.split(".")
    target = good
    for g in groups:
        target = target[g]
    target[key] = value
    e = refused(good)
    assert e.field == field


def test_model_not_in_the_kit(good):
    good["devices"]["M1"]["model"] = "sky130_fd_pr__nfet_01v8_nokit"
    e = refused(good)
    assert e.field == "devices.M1.model" and "not in kit" in e.reason


def test_unreadable_file(tmp_path):
    path = tmp_path / "s.yaml"
    path.write_text("block: [ldo\n")
    with pytest.raises(InputError) as e:
        sizing.load(path)
    assert e.value.field == "(file)"
