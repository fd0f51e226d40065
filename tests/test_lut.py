"""gm/ID table tests"""

import re

import numpy as np
import pytest

from arimul import kit, lut, spice
from arimul.errors import InputError
from conftest import CASES, need

CUT = CASES / "lut_cut_nfet_01v8_lvt_tt_27.npz"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


@pytest.fixture(scope="module")
def table():
    return lut.Table.load(CUT, device="nfet_01v8_lvt", corner="tt", temp=27)


def _rewrite(tmp_path, change):
    with np.load(CUT, allow_pickle=False) as z:
        arrays = {name: z[name] for name in z.files}
    change(arrays)
    path = tmp_path / CUT.name
    np.savez_compressed(path, **arrays)
    return path


def test_grid_points_return_stored_values(table):
    print("look-ups at grid points against the stored values of the cut")
    a = table.axes
    for il, ib, iv, k in [(0, 0, 0, 0), (1, 0, 1, 50), (0, 1, 1, 120), (1, 1, 0, 180)]:
        for q in lut.QUANTITIES:
            got = table.at_vgs(q, a["l"][il], a["vgs"][k], a["vds"][iv], a["vsb"][ib])
            assert got == float(table.data[q][il, ib, iv, k]), (q, il, ib, iv, k)


def test_between_grid_points_lies_between_neighbours(table):
    print("look-ups between grid points against their 16 neighbours")
    a = table.axes
    l, vgs, vds, vsb = np.mean(a["l"]), 0.605, np.mean(a["vds"]), np.mean(a["vsb"])
    k = 60
    for q in lut.QUANTITIES:
        corners = table.data[q][:, :, :, k:k + 2].astype(float)
        got = table.at_vgs(q, l, vgs, vds, vsb)
        assert corners.min() <= got <= corners.max(), q

    print("a midpoint in L alone is the mean of its two neighbours")
    stored = table.data["gm"][:, 0, 1, 70].astype(float)
    assert table.at_vgs("gm", np.mean(a["l"]), a["vgs"][70], a["vds"][1]) == pytest.approx(stored.mean(), rel=1e-12)


@pytest.mark.parametrize("axis,value,side,bound", [
    ("l", 0.5e-6 * 0.999, "below", "0.5 um"),
    ("l", 1e-6 * 1.001, "above", "1 um"),
    ("vgs", -0.001, "below", "0 V"),
    ("vgs", 1.801, "above", "1.8 V"),
    ("vds", 0.199, "below", "0.2 V"),
    ("vds", 0.401, "above", "0.4 V"),
    ("vsb", -0.001, "below", "0 V"),
    ("vsb", 0.401, "above", "0.4 V"),
])
def test_outside_table_is_refused(table, axis, value, side, bound):
    print(f"{axis} {value:.4g} just {side} the cut refused, naming device, quantity and bound")
    point = {"l": 0.75e-6, "vgs": 0.6, "vds": 0.3, "vsb": 0.2}
    point[axis] = value
    with pytest.raises(InputError) as e:
        table.at_vgs("gm", point["l"], point["vgs"], point["vds"], point["vsb"])
    assert e.value.field == "gm"
    assert e.value.reason.startswith(f"{NFET}: {axis.upper()} ")
    assert f"{side} the table's {bound}" in e.value.reason


def test_gm_id_inversion(table):
    l, vds = table.axes["l"][1], table.axes["vds"][1]
    for k in (30, 60, 120):
        vgs = table.axes["vgs"][k]
        gm_id = float(table.data["gm"][1, 0, 1, k]) / float(table.data["id"][1, 0, 1, k])
        print(f"gm/ID {gm_id:.2f} S/A inverts to the stored VGS {vgs:.2f} V")
        assert table.vgs_for_gm_id(gm_id, l, vds) == pytest.approx(vgs, abs=1e-9)
        assert table.at_gm_id("id", l, gm_id, vds) == pytest.approx(float(table.data["id"][1, 0, 1, k]), rel=1e-6)

    print("gm/ID above the plateau and below the sweep's end refused")
    with pytest.raises(InputError, match=r"gm/ID 45 S/A above the table's [0-9.]+ S/A at L 1 um, VDS 0.4 V"):
        table.at_gm_id("gds", l, 45.0, vds)
    with pytest.raises(InputError, match=r"gm/ID 0.5 S/A below the table's"):
        table.vgs_for_gm_id(0.5, l, vds)


def test_vgs_for_id(table):
    print("a stored current density inverts to its VGS, an interpolated one back to itself")
    l, vds = table.axes["l"][0], table.axes["vds"][0]
    assert table.vgs_for_id(float(table.data["id"][0, 0, 0, 70]), l, vds) == pytest.approx(0.7, abs=1e-9)
    vgs = table.vgs_for_id(5.0, 0.8e-6, 0.3, 0.1)
    assert table.at_vgs("id", 0.8e-6, vgs, 0.3, 0.1) == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(InputError, match="above the table's"):
        table.vgs_for_id(1e6, l, vds)


@pytest.mark.parametrize("case", ["truncated", "not a zip", "missing array", "NaN", "wrong shape", "nokit"])
def test_garbled_table_is_refused(tmp_path, case):
    print(f"a {case} table refused")
    if case == "truncated":
        path = tmp_path / "cut.npz"
        path.write_bytes(CUT.read_bytes()[:20000])
    elif case == "not a zip":
        path = tmp_path / "cut.npz"
        path.write_text("id gm\n1 2\n")
    elif case == "missing array":
        path = _rewrite(tmp_path, lambda a: a.pop("cgd"))
    elif case == "NaN":
        path = _rewrite(tmp_path, lambda a: a["gm"].__setitem__((1, 0, 1, 90), np.nan))
    elif case == "wrong shape":
        path = _rewrite(tmp_path, lambda a: a.__setitem__("id", a["id"][:, :, :, :-1]))
    else:
        path = _rewrite(tmp_path, lambda a: a.__setitem__("meta", np.array(str(a["meta"]).replace("sky130A", "nokit"))))
    with pytest.raises(InputError) as e:
        lut.Table.load(path)
    assert e.value.path == str(path)
    print(f"  {e.value}")


@pytest.mark.parametrize("field,asked", [("device", {"device": "pfet_01v8_lvt"}), ("corner", {"corner": "ss"}),
                                         ("temp", {"temp": -40})])
def test_foreign_table_is_refused(field, asked):
    print(f"a table of another {field} refused")
    with pytest.raises(InputError) as e:
        lut.Table.load(CUT, **asked)
    assert e.value.field == field


def test_missing_table_names_its_maker(tmp_path):
    print("a missing table names the file and `arimul lut`")
    with pytest.raises(InputError) as e:
        lut.load_table(tmp_path, NFET, "tt", -40)
    assert e.value.path.endswith("nfet_01v8_lvt_tt_m40.npz") and "arimul lut" in e.value.reason


def test_missing_kit_writes_nothing(tmp_path, capsys):
    print("--kit nokit exits 2 and writes nothing")
    out = tmp_path / "lut"
    assert lut.main(["--kit", "nokit", "--out", str(out), "--workers", "1"]) == 2
    assert re.match(r"arimul: \S+: kit: .*nokit", capsys.readouterr().err)
    assert not out.exists()


# One point a device against its own op and AC run: L (m), VGS, VDS, VSB as magnitudes
POINTS = {
    "nfet_01v8_lvt": (1e-6, 0.5, 0.4, 0.0),
    "pfet_01v8_lvt": (1e-6, 0.7, 0.4, 0.4),
    "nfet_03v3_nvt": (0.6e-6, 0.2, 0.7, 0.45),
}


def _reference(tmp_path, device, l, vgs, vds, vsb):
    grid = lut.DEVICES[device]
    model = grid["model"]
    sign = 1 if grid["polarity"] == "n" else -1
    probe = f"@m.xm1.m{model}"
    deck = f"""* {model} single point
.lib {kit.model_lib('sky130A')} tt
.temp 27
vg g 0 dc {sign * vgs} ac 1
vd d 0 dc {sign * vds} ac 0
vs s 0 dc 0 ac 0
vb b 0 dc {-sign * vsb}
xm1 d g s b {model} w={grid['w'] * 1e6} l={l * 1e6} nf=1
.control
set num_threads=1
op
let id_op = {probe}[id]
let gm_op = {probe}[gm]
print id_op gm_op
ac lin 1 1meg 1meg
let cgg_ac = imag(-i(vg)) / (2 * pi * 1e6)
print cgg_ac
alter vg ac=0
alter vd ac=1
ac lin 1 1meg 1meg
let cgd_ac = imag(i(vg)) / (2 * pi * 1e6)
let cdd_ac = imag(-i(vd)) / (2 * pi * 1e6)
print cgd_ac cdd_ac
alter vd ac=0
alter vs ac=1
ac lin 1 1meg 1meg
let cgs_ac = imag(i(vg)) / (2 * pi * 1e6)
print cgs_ac
.endc
.end
"""
    return spice.run(deck, tmp_path / "reference", ("id_op", "gm_op", "cgg_ac", "cgd_ac", "cdd_ac", "cgs_ac"))


@pytest.mark.ngspice
@pytest.mark.parametrize("device", list(POINTS))
def test_table_against_single_point_run(tmp_path, device):
    need("ngspice")
    l, vgs, vds, vsb = POINTS[device]
    print(f"{device}: one-point table at L {l * 1e6:g} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V")
    path, _ = lut.build(device, "tt", 27, tmp_path, grid={"l": (l,), "vds": (vds,), "vsb": (vsb,)})
    table = lut.Table.load(path, device=device, corner="tt", temp=27)
    w = lut.DEVICES[device]["w"]

    print("  against ngspice op for id and gm, against AC currents for the caps")
    ref = _reference(tmp_path, device, l, vgs, vds, vsb)
    for q, tolerance in (("id", 0.01), ("gm", 0.01), ("cgg", 0.02), ("cgs", 0.02), ("cgd", 0.02), ("cdd", 0.02)):
        expected = ref[f"{q}_op"] if q in ("id", "gm") else ref[f"{q}_ac"]
        got = table.at_vgs(q, l, vgs, vds, vsb) * w
        print(f"  {q}: table {got:.4g}, run {expected:.4g}")
        assert expected > 0
        assert got == pytest.approx(expected, rel=tolerance), q


@pytest.mark.ngspice
def test_generate_through_the_pool(tmp_path):
    need("ngspice")
    print("two reduced nfet tables through a pool of 2 workers")
    lines = []
    grid = {"l": (0.5e-6, 1e-6), "vds": (0.1, 0.4), "vsb": (0.0, 0.4)}
    paths = lut.generate(tmp_path, devices=["nfet_01v8_lvt"], corners=("tt", "ss"), temps=(27,), workers=2,
                         grids={"nfet_01v8_lvt": grid}, report=lines.append)
    print("\n".join(lines))
    assert len(lines) == 3
    for line in lines[:2]:
        assert re.fullmatch(r"nfet_01v8_lvt (tt|ss) 27 C: \d+\.\d s, \S+nfet_01v8_lvt_(tt|ss)_27\.npz", line)
    assert re.fullmatch(r"2 tables in \d+\.\d s with 2 workers, [0-9.]+ MB in \S+", lines[2])
    for corner in ("tt", "ss"):
        table = lut.load_table(tmp_path, "nfet_01v8_lvt", corner, 27)
        assert table.data["id"].shape == (2, 2, 2, 181) and table.data["id"].dtype == np.float32
        assert (tmp_path / "run" / f"nfet_01v8_lvt_{corner}_27" / "deck.sp").is_file()
    assert [p.name for p in paths] == ["nfet_01v8_lvt_ss_27.npz", "nfet_01v8_lvt_tt_27.npz"]
