"""LDO operating point tests"""

import pytest

from arimul import circuit, kit, size, spice
from arimul.errors import InputError
from conftest import ROOT, need

TABLES = ROOT / "build" / "lut"
# Divider and filter segments of the sizing (w, l in m)
SEGMENTS = {"divider": (size.DIVIDER_W, 11e-6), "filter": (size.FILTER_W, 40e-6)}


@pytest.fixture(scope="module")
def ldo(spec, tables):
    return circuit.Ldo(size.document(spec, size.Choice(), size.IBIAS), tables, spec)


def _instance(name, device, drain, gate):
    return (f"x{name} {drain} {gate} 0 0 {device['model']} w={device['w'] * 1e6:.6g} l={device['l'] * 1e6:.6g} "
            f"nf={device['nf']} m={device['m']}")


@pytest.mark.ngspice
@pytest.mark.parametrize("process,temp,scale", [("tt", 27.0, 1.0), ("ss", -40.0, 0.8)])
def test_bias_branch_against_ngspice(tmp_path, ldo, process, temp, scale):
    need("ngspice")
    cond = circuit.Conditions(process=process, temp_c=temp, vin=1.5, ibias_scale=scale)
    current, vgs = ldo.bias(cond)
    m9 = ldo.transistor("M9", cond).current(vgs, 0.2)
    print(f"{process} {temp:g} C: M14 diode at {current * 1e6:g} uA and M9 at VDS 0.2 V, tables against "
          "one ngspice op")

    # Run the diode and the mirror
    devices = ldo.sizing["devices"]
    deck = f"""* bias branch, {process}, {temp:g} C
.lib {kit.model_lib('sky130A')} {process}
.temp {temp:g}
ibias 0 g {current:.6g}
{_instance('m14', devices['M14'], 'g', 'g')}
vd d 0 0.2
{_instance('m9', devices['M9'], 'd', 'g')}
.control
set num_threads=1
op
let vgs_bias = v(g)
let id_m9 = -i(vd)
print vgs_bias id_m9
.endc
.end
"""
    run = spice.run(deck, tmp_path, ("vgs_bias", "id_m9"))

    # Compare within 1 %
    print(f"  VGS {vgs * 1e3:.2f} mV against {run['vgs_bias'] * 1e3:.2f} mV, "
          f"M9 {m9 * 1e9:.2f} nA against {run['id_m9'] * 1e9:.2f} nA")
    assert vgs == pytest.approx(run["vgs_bias"], rel=0.01)
    assert m9 == pytest.approx(run["id_m9"], rel=0.01)


def _resistance_deck(section):
    lines = [f"* xhigh_po segments, {section}", f".lib {kit.model_lib('sky130A')} {section}"]
    for segment, (w, l) in SEGMENTS.items():
        lines += [f"v_{segment} a_{segment} 0 0.01",
                  f"x_{segment} a_{segment} 0 0 sky130_fd_pr__res_xhigh_po w={w * 1e6:.6g} l={l * 1e6:.6g}"]
    lines += [".control", "set num_threads=1"]
    for temp in (25, -40, 85):
        lines += [f"option temp={temp}", "op"]
        for segment in SEGMENTS:
            name = f"r_{segment}_{size.temp_tag(temp)}"
            lines += [f"let {name} = 0.01 / abs(i(v_{segment}))", f"print {name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("section,corner", [("tt", "nom"), ("hh", "high"), ("ll", "low")])
def test_xhigh_po_against_ngspice(tmp_path, section, corner):
    need("ngspice")
    names = [f"r_{segment}_{tag}" for segment in SEGMENTS for tag in ("25", "m40", "85")]
    run = spice.run(_resistance_deck(section), tmp_path, names)
    for segment, (w, l) in SEGMENTS.items():
        r = {tag: run[f"r_{segment}_{tag}"] for tag in ("25", "m40", "85")}
        computed = {t: kit.xhigh_po_resistance("sky130A", w, l, corner, t) for t in (25.0, 85.0)}
        print(f"{segment} segment {w * 1e6:g} x {l * 1e6:g} um at {section}: kit {computed[25.0] / 1e3:.4f} kohm, "
              f"ngspice {r['25'] / 1e3:.4f} kohm at 25 C")
        assert computed[25.0] == pytest.approx(r["25"], rel=1e-3), segment

        # Check the temperature behaviour
        print(f"  ngspice applies no temperature coefficient to the body: {r['m40'] / 1e3:.4f} kohm at -40 C, "
              f"{r['85'] / 1e3:.4f} kohm at 85 C; the kit's tc1 and tc2 give {computed[85.0] / 1e3:.4f} kohm "
              "at 85 C")
        assert r["m40"] == pytest.approx(r["25"], rel=1e-3), segment
        assert r["85"] == pytest.approx(r["25"], rel=1e-3), segment
        assert computed[85.0] < computed[25.0] * 0.95, segment


def test_process_without_a_table_is_refused(tmp_path, spec, ldo):
    print("process sf has no table: the look-up is refused naming the table file and `arimul lut`")

    # Keep only the tt tables, because build/lut holds sf too after `arimul lut --corners sf fs`
    for table in TABLES.glob("*_tt_*.npz"):
        (tmp_path / table.name).symlink_to(table)
    only_tt = circuit.Ldo(ldo.sizing, circuit.Tables(tmp_path, kit="sky130A"), spec)
    with pytest.raises(InputError) as e:
        only_tt.bias(circuit.Conditions(process="sf", temp_c=27.0, vin=1.5))
    print(f"  {e.value}")
    assert e.value.path.endswith("nfet_01v8_lvt_sf_27.npz")
    assert "arimul lut" in e.value.reason


def test_unknown_resistor_corner_is_refused(ldo):
    print("res corner typ is refused naming the field")
    with pytest.raises(InputError) as e:
        ldo.divider_resistance(circuit.Conditions(process="tt", temp_c=27.0, vin=1.5, res_corner="typ"))
    assert e.value.field == "res"


@pytest.mark.parametrize("fingers", [
    20,
    60,
    70,
])
def test_pass_device_too_narrow_is_refused(spec, tables, fingers):
    print(f"pass device of {fingers} fingers at ss -40 C, VIN 1.2 V, 5 mA is refused naming the pass device")
    sizing = size.document(spec, size.Choice(pass_fingers=fingers), size.IBIAS)
    ldo = circuit.Ldo(sizing, tables, spec)
    cond = circuit.Conditions(process="ss", temp_c=-40.0, vin=1.2, ibias_scale=0.8, res_corner="high",
                              cap_corner="high")
    with pytest.raises((InputError, ValueError)) as e:
        ldo.operating_point(cond, 5e-3)
    print(f"  {e.value}")
    assert "Mp" in str(e.value) or "pfet_01v8_lvt" in str(e.value)
