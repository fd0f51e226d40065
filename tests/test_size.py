"""LDO sizing tests"""

import copy
import math
from dataclasses import dataclass, replace
from types import SimpleNamespace

import pytest
import yaml

from arimul import circuit, cli, kit, model, size, spice
from arimul.errors import InputError
from conftest import ROOT, need

SPEC = ROOT / "specs" / "ldo.yaml"
TABLES = ROOT / "build" / "lut"
SIZING = ROOT / "designs" / "ldo.sizing.yaml"
# Divider segment lengths move in steps of 0.1 um
STEP = 1e-7
# The shortest divider segment the search tries (m)
SHORTEST = 2.1e-6


@pytest.fixture(scope="module")
def committed():
    return yaml.safe_load(SIZING.read_text())


@pytest.fixture(scope="module")
def chosen(committed):
    devices = committed["devices"]
    return size.Choice(kx=committed["kx"], cc_units=devices["Cc"]["m"], cc2_side=devices["Cc2"]["w"],
                       pass_fingers=devices["Mp"]["nf"] * devices["Mp"]["m"], divider_l=devices["Rf1"]["l"],
                       m3_fingers=devices["M3"]["nf"], cb_units=devices["Cb"]["m"])


def slow_corners(spec):
    return [c for c in size.corner_conditions(spec) if c[2].process == "ss"]


def segments_carry(spec, length, res_corner):
    """Divider current (A) of segments of this length at 25 C, as the divider rule counts it."""
    count = sum(size.DIVIDER_SEGMENTS)
    unit = kit.xhigh_po_resistance(spec["kit"], size.DIVIDER_W, length, res_corner, 25.0)
    return spec["output"]["v"] / (count * unit)


def test_document_rebuilds_the_committed_devices(spec, chosen, committed):
    print(f"document() of Kx {chosen.kx}, {chosen.pass_fingers} pass fingers, {chosen.cc_units} Cc units "
          "against the devices of the committed sizing")
    text = size.dump(size.document(spec, chosen, size.IBIAS), "specs/ldo.yaml", "build/lut")
    assert yaml.safe_load(text)["devices"] == committed["devices"]


def test_sweep_loads_span_both_ends(spec):
    loads = size.sweep_loads(spec)
    print(f"{len(loads)} sweep loads from {loads[0] * 1e6:g} uA to {loads[-1] * 1e3:g} mA")
    assert loads[0] == spec["load"]["min_a"] and loads[-1] == spec["load"]["max_a"]
    assert len(loads) == 15
    assert all(a < b for a, b in zip(loads, loads[1:]))


# ---- quiescent budget ----

def test_iq_just_over_the_limit_is_refused(spec, tables, chosen):
    sizing = size.document(spec, chosen, size.IBIAS)
    iq, _, where = size.quiescent(spec, sizing, tables)
    print(f"Iq {iq * 1e6:.4f} uA at {where}: limit 1 nA under refuses, 1 nA over passes")

    # Set the limit 1 nA under the computed Iq
    tight = copy.deepcopy(spec)
    tight["limits"]["iq"]["max"] = (iq - 1e-9) * 1e6
    with pytest.raises(size.Refused, match=r"^Iq ") as e:
        size.check_budget(tight, sizing, tables, print)
    print(f"  {e.value}")

    # Set it 1 nA over
    loose = copy.deepcopy(spec)
    loose["limits"]["iq"]["max"] = (iq + 1e-9) * 1e6
    assert size.check_budget(loose, sizing, tables, print)[0] == iq


def test_off_current_just_over_half_the_divider_is_refused(spec, tables, chosen):
    print("divider segments lengthened in 0.1 um steps from the committed length until the off current "
          "exceeds half the divider current")
    tenths = round(chosen.divider_l / STEP)
    passed = None
    for _ in range(300):
        sizing = size.document(spec, replace(chosen, divider_l=tenths * STEP), size.IBIAS)
        try:
            _, off, divider = size.check_budget(spec, sizing, tables, lambda line: None)
        except size.Refused as e:
            refusal = e
            break
        passed = (tenths, off, divider)
        tenths += 1
    else:
        pytest.fail("the off-current rule never refused within 30 um of longer segments")

    # Check the step either side
    assert passed is not None, f"the committed length already fails: {refusal}"
    assert passed[0] == tenths - 1
    assert passed[1] <= size.OFF_SHARE * passed[2]
    assert "pass off current" in str(refusal)
    print(f"  {passed[0] / 10:.1f} um passes: off {passed[1] * 1e6:.3f} uA, divider {passed[2] * 1e6:.3f} uA")
    print(f"  {tenths / 10:.1f} um refused: {refusal}")


def test_worst_corner_is_the_highest_bias_scale_at_the_hottest(spec):
    print("worst_corner() takes the highest IBIAS scale at 85 C whatever the corners' order")
    name, temp, _ = size.worst_corner(spec)
    assert (name, temp) == ("ff", 85.0)
    reordered = copy.deepcopy(spec)
    reordered["corners"].reverse()
    assert size.worst_corner(reordered)[:2] == ("ff", 85.0)
    swapped = copy.deepcopy(spec)
    swapped["corners"][1]["ibias_scale"] = 1.3
    assert size.worst_corner(swapped)[:2] == ("ss", 85.0)


# ---- divider ----

def test_divider_length_is_the_longest_meeting_the_off_share(spec, tables, chosen):
    sizing = size.document(spec, chosen, size.IBIAS)
    length, off, current = size.divider_length(spec, sizing, tables, print)
    res_corner = size.worst_corner(spec)[2].res_corner
    print(f"divider segment {length * 1e6:.1f} um meets the off share, {(length + STEP) * 1e6:.1f} um does not")
    assert size.OFF_SHARE * segments_carry(spec, length, res_corner) >= off
    assert size.OFF_SHARE * segments_carry(spec, length + STEP, res_corner) < off
    assert current == pytest.approx(segments_carry(spec, length, res_corner), rel=1e-12)


@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_divider_refused_just_past_the_shortest_segment(monkeypatch, spec, tables, chosen, factor):
    res_corner = size.worst_corner(spec)[2].res_corner
    bound = size.OFF_SHARE * segments_carry(spec, SHORTEST, res_corner)
    print(f"off current {factor:g} x {bound * 1e6:.3f} uA, the most {SHORTEST * 1e6:g} um segments allow")
    monkeypatch.setattr(size, "pass_off_current", lambda ldo, spec, cond: bound * factor)
    sizing = size.document(spec, chosen, size.IBIAS)
    if factor > 1:
        with pytest.raises(size.Refused, match="pass off current"):
            size.divider_length(spec, sizing, tables, print)
    else:
        assert size.divider_length(spec, sizing, tables, print)[0] == pytest.approx(SHORTEST)


# ---- pass device ----

def test_choose_pass_is_the_narrowest_with_headroom(spec, tables):
    candidate, rows = size.choose_pass(spec, size.Choice(), size.IBIAS, tables, print)
    print(f"choose_pass() gives {candidate.pass_fingers} fingers; ten fewer must miss "
          f"{size.N1_HEADROOM * 1e3:g} mV of n1 headroom at ss")

    # Check the chosen device at every ss temperature
    sizing = size.document(spec, candidate, size.IBIAS)
    checked, error = size.headroom(spec, sizing, tables, slow_corners(spec))
    assert checked is not None, error
    assert sorted(t for _, t, _, _ in checked) == sorted(size.TEMPS)
    assert min(h for _, _, h, _ in checked) >= size.N1_HEADROOM
    assert [h for _, _, h, _ in rows] == [h for _, _, h, _ in checked]

    # Check ten fingers fewer, with its own divider
    narrower = replace(candidate, pass_fingers=candidate.pass_fingers - 10)
    length, _, _ = size.divider_length(spec, size.document(spec, narrower, size.IBIAS), tables, lambda line: None)
    narrower = replace(narrower, divider_l=length)
    short, error = size.headroom(spec, size.document(spec, narrower, size.IBIAS), tables, slow_corners(spec))
    least = None if short is None else min(h for _, _, h, _ in short)
    print(f"  {narrower.pass_fingers} fingers: least headroom {error or f'{least * 1e3:.1f} mV'}")
    assert short is None or least < size.N1_HEADROOM


def _fake_headroom(values, passing_from):
    """Rows of n1 headroom in a given order: just under N1_HEADROOM below passing_from fingers, and
    exactly on it from there."""
    def headroom(spec, sizing, tables, corners):
        mp = sizing["devices"]["Mp"]
        fingers = mp["nf"] * mp["m"]
        if fingers < 100:
            return None, "no operating point"
        low = size.N1_HEADROOM if fingers >= passing_from else size.N1_HEADROOM - 1e-3
        return [("ss", t, low if v is None else v, 0.0) for t, v in zip(size.TEMPS, values)], ""
    return headroom


@pytest.mark.parametrize("values", [(0.3, None, 0.2), (None, 0.2, 0.3), (0.2, 0.3, None)])
def test_choose_pass_takes_the_least_headroom(monkeypatch, spec, values):
    print(f"headroom rows {values} (None the least): 1 mV under the rule refuses, on it passes")
    monkeypatch.setattr(size, "divider_length", lambda *args: (20e-6, 0.0, 0.0))
    monkeypatch.setattr(size, "headroom", _fake_headroom(values, 120))
    candidate, rows = size.choose_pass(spec, size.Choice(), size.IBIAS, None, print)
    assert candidate.pass_fingers == 120
    assert min(h for _, _, h, _ in rows) == size.N1_HEADROOM


def test_choose_pass_refuses_when_no_device_holds(monkeypatch, spec):
    print("headroom 1 mV short at every pass width: refused naming n1")
    monkeypatch.setattr(size, "divider_length", lambda *args: (20e-6, 0.0, 0.0))
    monkeypatch.setattr(size, "headroom", _fake_headroom((0.3, None, 0.2), 10_000))
    with pytest.raises(size.Refused, match="^n1 100 mV above the cascode node"):
        size.choose_pass(spec, size.Choice(), size.IBIAS, None, print)


# ---- line regulation ----

class _FakeLdo:
    """VOUT by (process, VIN, load) from a table, in place of the tables' operating point."""
    vout = {}

    def __init__(self, sizing, tables, spec):
        pass

    def operating_point(self, cond, load):
        return SimpleNamespace(vout=self.vout[(cond.process, cond.vin, load)])


@pytest.mark.parametrize("order", ["tt first", "ss first"])
def test_line_regulation_takes_the_worst(monkeypatch, spec, order):
    print(f"line_regulation() picks the larger of 2 and 3 mV/V, {order}")
    low, high = spec["input"]["min_v"], spec["input"]["max_v"]
    light, heavy = spec["load"]["min_a"], spec["load"]["max_a"]
    span = high - low
    vout = {}
    for process, figure in (("tt", 2e-3), ("ss", 3e-3)):
        for load in (light, heavy):
            vout[(process, low, load)] = 1.0
            vout[(process, high, load)] = 1.0 + (figure if load == heavy else figure / 4) * span
    monkeypatch.setattr(_FakeLdo, "vout", vout)
    monkeypatch.setattr(size.circuit, "Ldo", _FakeLdo)
    corners = [(process, temp, circuit.Conditions(process, temp, 0.0))
               for process, temp in (("tt", 27.0), ("ss", -40.0))]
    if order == "ss first":
        corners.reverse()
    figure, where = size.line_regulation(spec, {}, None, corners)
    assert figure == pytest.approx(3e-3, rel=1e-9)
    assert where == f"ss -40 C, {heavy * 1e3:g} mA"


# ---- compensation search ----

@dataclass(frozen=True)
class FakeLoop:
    tag: str
    cc: float = 0.0
    cc2: float = 0.0
    cb: float = 0.0


def _margins(pm, cc, cc2):
    def margins(q, f):
        assert q.cc == cc and q.cc2 == cc2, "the sizing's capacitors were not set into the loop"
        if pm[q.tag] is None:
            raise ValueError("no crossing")
        return SimpleNamespace(pm_deg=pm[q.tag])
    return margins


def _results(tags):
    cond = circuit.Conditions("ss", -40.0, 1.2, 0.8, "high", "high")
    return {("ss", -40.0, 1.2, 1e-5 * (i + 1)): (SimpleNamespace(conditions=cond), FakeLoop(tag), "")
            for i, tag in enumerate(tags)}


@pytest.mark.parametrize("tags", [("a", "b", "c"), ("c", "b", "a")])
def test_least_margin_takes_the_least(monkeypatch, spec, chosen, tags):
    print(f"least_margin() over PMs 50, 40 and 60 deg in the order {tags} gives 40 deg")
    sizing = size.document(spec, chosen, size.IBIAS)
    cc = kit.mim_capacitance(spec["kit"], size.CC_UNIT, size.CC_UNIT, "high", chosen.cc_units)
    cc2 = kit.mim_capacitance(spec["kit"], chosen.cc2_side, chosen.cc2_side, "high", 1)
    monkeypatch.setattr(size, "robust_margins", _margins({"a": 50.0, "b": 40.0, "c": 60.0}, cc, cc2))
    results = _results(tags)
    pm, key, margins = size.least_margin(results, sizing, spec, None)
    assert pm == 40.0 and margins.pm_deg == 40.0
    assert results[key][1].tag == "b"


def test_least_margin_of_a_failed_point_is_minus_infinity(monkeypatch, spec, chosen):
    print("least_margin(): a point with no loop or no crossing gives -inf and names it")
    sizing = size.document(spec, chosen, size.IBIAS)
    cc = kit.mim_capacitance(spec["kit"], size.CC_UNIT, size.CC_UNIT, "high", chosen.cc_units)
    cc2 = kit.mim_capacitance(spec["kit"], chosen.cc2_side, chosen.cc2_side, "high", 1)
    monkeypatch.setattr(size, "robust_margins", _margins({"a": 50.0, "b": None}, cc, cc2))
    results = _results(("a", "b"))
    pm, key, error = size.least_margin(results, sizing, spec, None)
    assert pm == -math.inf and results[key][1].tag == "b" and "no crossing" in error

    results[key] = (None, None, "n1 out of reach")
    assert size.least_margin(results, sizing, spec, None) == (-math.inf, key, "n1 out of reach")


def _search(monkeypatch, spec, pm_of, failing=(), reverse=False, line_of=lambda kx, m3: 4e-3,
            zeta_of=lambda *candidate: 0.6):
    """choose_compensation() over a small grid with made-up points, least margins, damping and line
    regulation."""
    grid = {"KX_CHOICES": (2, 4), "M3_FINGERS": (4, 8), "CB_UNITS": (3,),
            "CC_UNITS": (6, 9, 12), "CC2_SIDES": (7e-6, 10e-6)}
    for name, values in grid.items():
        monkeypatch.setattr(size, name, tuple(reversed(values)) if reverse else values)

    def evaluate_all(jobs, workers):
        kx = jobs[0][1]["kx"]
        return {job[0]: (None, None if kx in failing else "loop", "no solution") for job in jobs}

    def least_margin(results, sizing, spec, f):
        devices = sizing["devices"]
        pm = pm_of(sizing["kx"], devices["M3"]["nf"], devices["Cc"]["m"], round(devices["Cc2"]["w"] * 1e6))
        return pm, ("tt", 27.0, 1.2, 1e-5), None

    def least_damping(results, sizing, spec):
        devices = sizing["devices"]
        zeta = zeta_of(sizing["kx"], devices["M3"]["nf"], devices["Cc"]["m"], round(devices["Cc2"]["w"] * 1e6))
        return zeta, ("tt", 27.0, 1.2, 1e-4)

    def line_regulation(spec, sizing, tables, corners):
        return line_of(sizing["kx"], sizing["devices"]["M3"]["nf"]), "made up"

    monkeypatch.setattr(size, "evaluate_all", evaluate_all)
    monkeypatch.setattr(size, "least_margin", least_margin)
    monkeypatch.setattr(size, "least_damping", least_damping)
    monkeypatch.setattr(size, "line_regulation", line_regulation)
    choice, pm, *_ = size.choose_compensation(spec, size.Choice(), size.IBIAS, str(TABLES), 1, print)
    return (choice.kx, choice.m3_fingers, choice.cc_units, round(choice.cc2_side * 1e6)), pm


@pytest.mark.parametrize("reverse", [False, True])
def test_compensation_takes_the_best_candidate(monkeypatch, spec, reverse):
    print(f"choose_compensation() finds the one 50 deg candidate among 40 deg ones, "
          f"{'reversed' if reverse else 'listed'} order")
    peak = (4, 4, 9, 10)
    best, pm = _search(monkeypatch, spec, lambda *c: 50.0 if c == peak else 40.0 + 0.1 * c[2], reverse=reverse)
    assert best == peak and pm == 50.0


@pytest.mark.parametrize("reverse", [False, True])
def test_compensation_ties_go_to_the_smaller_area(monkeypatch, spec, reverse):
    print(f"choose_compensation(): equal PM to 0.1 deg goes to the least MiM area, "
          f"{'reversed' if reverse else 'listed'} order")
    best, _ = _search(monkeypatch, spec, lambda kx, m3, units, side: 45.0 + 0.01 * units, reverse=reverse)
    assert best[2:] == (6, 7)


def test_compensation_skips_a_kx_that_does_not_regulate(monkeypatch, spec):
    print("choose_compensation(): Kx 4 does not regulate, Kx 2 is taken; with neither, refused")
    best, _ = _search(monkeypatch, spec, lambda kx, *c: 60.0 if kx == 4 else 45.0, failing=(4,))
    assert best[0] == 2
    with pytest.raises(size.Refused, match="Kx"):
        _search(monkeypatch, spec, lambda *c: 45.0, failing=(2, 4))


def test_pool_and_serial_evaluation_agree(spec, chosen):
    corners = size.corner_conditions(spec)[::4]
    loads = size.sweep_loads(spec)[::7]
    sizing = size.document(spec, chosen, size.IBIAS)
    jobs = size.sweep_jobs(sizing, spec, str(TABLES), corners, (spec["input"]["min_v"],), loads)
    print(f"evaluate_all() of {len(jobs)} points with 1 and 2 workers")
    serial, pooled = size.evaluate_all(jobs, 1), size.evaluate_all(jobs, 2)
    assert list(serial) == list(pooled) == [job[0] for job in jobs]
    for key in serial:
        assert serial[key][2] == pooled[key][2] == "", key
        assert serial[key][1] == pooled[key][1], key
        assert serial[key][0].vout == pooled[key][0].vout, key


# ---- buffer ----

def test_buffer_folds_with_a_strong_dynamic_sink(spec, tables, chosen):
    strong = replace(chosen, dynamic_out=16, limit_fingers=400, sense_fingers=10)
    corners = size.corner_conditions(spec)
    fold = size.buffer_folds(spec, size.document(spec, strong, size.IBIAS), tables, corners)
    print(f"M13 16 fingers, M16 400 fingers, M12 10 fingers: fold at {fold}")
    assert fold is not None and fold.split(",")[0] in {f"{n} {t:g} C" for n, t, _ in corners}

    plain = size.buffer_folds(spec, size.document(spec, chosen, size.IBIAS), tables, corners)
    print(f"M13 {chosen.dynamic_out}, M16 {chosen.limit_fingers}, M12 {chosen.sense_fingers} fingers: "
          f"{plain or 'no fold'}")
    assert plain is None


# ---- whole sizing ----

BUILT = ROOT / "build" / "size" / "ldo.sizing.yaml"


@pytest.fixture(scope="module")
def built():
    # Read make's own sizing, since sizing again here would double the longest stage
    assert BUILT.is_file(), f"{BUILT.relative_to(ROOT)} is missing; run make size first"
    print(f"sizing made by make from specs/ldo.yaml and build/lut: {BUILT.relative_to(ROOT)}")
    return BUILT.read_text()


@pytest.mark.xfail(strict=True, reason="the sizing's table model predicts line regulation over the limit; "
                                       "the design does not meet it yet")
def test_sizing_meets_the_line_regulation_limit(built, spec):
    figure = yaml.safe_load(built)["figures"]["line_reg_worst_v_per_v"] * 1e3
    limit = spec["limits"]["line_reg"]["max"]
    print(f"line regulation of the sizing by the tables: {figure:.2f} mV/V, limit {limit:g} mV/V")
    assert figure <= limit


# ---- every device in ngspice ----

def _device_deck(devices):
    lines = ["* every device of the sizing, one op", f".lib {kit.model_lib('sky130A')} tt", ".temp 25",
             "vdd vdd 0 1.8", "vg g 0 0.9"]
    prints, lets = [], []
    for name, device in devices.items():
        label = name.lower()
        model = device["model"]
        size_text = f"w={device['w'] * 1e6:.6g} l={device['l'] * 1e6:.6g}"
        if "fet" in model:
            # Bias each transistor at 0.9 V on gate and drain, 0.9 V from its source rail
            source = "vdd" if "pfet" in model else "0"
            lines += [f"vd_{label} d_{label} 0 0.9",
                      f"x{label} d_{label} g {source} {source} {model} {size_text} "
                      f"nf={device['nf']} m={device['m']}"]
            lets.append(f"let id_{label} = abs(i(vd_{label}))")
            prints.append(f"id_{label}")
        elif "cap" in model:
            lines += [f"vc_{label} c_{label} 0 dc 0.9 ac 1",
                      f"x{label} c_{label} 0 {model} {size_text} m={device['m']}"]
        else:
            # Chain the segments, 10 mV across each
            count = device["segments"]
            lines.append(f"vr_{label} r_{label}_0 0 {0.01 * count:.6g}")
            for k in range(count):
                end = "0" if k == count - 1 else f"r_{label}_{k + 1}"
                lines.append(f"x{label}_{k} r_{label}_{k} {end} 0 {model} {size_text}")
            lets.append(f"let r_{label} = {0.01 * count:.6g} / abs(i(vr_{label}))")
            prints.append(f"r_{label}")
    caps = [name.lower() for name, device in devices.items() if "cap" in device["model"]]
    lines += [".control", "set num_threads=1", "op", *lets, "print " + " ".join(prints), "ac lin 1 1e6 1e6",
              *[f"let c_{label} = abs(imag(i(vc_{label}))) / (2 * pi * 1e6)" for label in caps],
              "print " + " ".join(f"c_{label}" for label in caps), ".endc", ".end"]
    return "\n".join(lines) + "\n", prints + [f"c_{label}" for label in caps]


@pytest.mark.ngspice
def test_every_committed_device_simulates(tmp_path, committed):
    need("ngspice")
    devices = committed["devices"]
    print(f"{len(devices)} devices of {SIZING.name} in one ngspice op and AC run at tt, 25 C")
    deck, names = _device_deck(devices)
    values = spice.run(deck, tmp_path, names)
    log = (tmp_path / "deck.out").read_text()
    assert "could not find a valid modelname" not in log
    assert "rror" not in log

    # Check each device against what it must carry
    for name, device in devices.items():
        label = name.lower()
        if "fet" in device["model"]:
            print(f"  {name}: {values[f'id_{label}'] * 1e6:.4g} uA")
            assert values[f"id_{label}"] > 1e-7, name
        elif "cap" in device["model"]:
            expected = kit.mim_capacitance("sky130A", device["w"], device["l"], "nom", device["m"])
            print(f"  {name}: {values[f'c_{label}'] * 1e12:.4g} pF, kit {expected * 1e12:.4g} pF")
            assert values[f"c_{label}"] == pytest.approx(expected, rel=1e-3), name
        else:
            unit = kit.xhigh_po_resistance("sky130A", device["w"], device["l"], "nom", 25.0)
            expected = device["segments"] * unit
            print(f"  {name}: {values[f'r_{label}'] / 1e3:.5g} kohm, kit {expected / 1e3:.5g} kohm")
            assert values[f"r_{label}"] == pytest.approx(expected, rel=1e-3), name


# ---- command line ----

def test_size_with_an_unknown_kit_writes_nothing(tmp_path, capsys):
    print("arimul size of a specification on kit nokit exits 2 and writes nothing")
    spec_path = tmp_path / "nokit.yaml"
    spec_path.write_text(SPEC.read_text().replace("kit: sky130A", "kit: nokit"))
    out = tmp_path / "size" / "ldo.sizing.yaml"
    assert cli.main(["size", str(spec_path), "--tables", str(TABLES), "--out", str(out), "--workers", "1"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.parent.exists()


def test_size_without_tables_names_the_maker(tmp_path, capsys):
    print("arimul size with a missing table folder exits 2, names `arimul lut` and writes nothing")
    out = tmp_path / "size" / "ldo.sizing.yaml"
    missing = tmp_path / "nolut"
    assert cli.main(["size", str(SPEC), "--tables", str(missing), "--out", str(out), "--workers", "1"]) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "arimul lut" in error
    assert not out.parent.exists()


@pytest.mark.parametrize("name", [
    "pfet_01v8_lvt_10um_ff_85.npz",
    "nfet_03v3_nvt_ss_m40.npz",
])
def test_size_with_a_corrupt_table_names_it(tmp_path, capsys, name):
    print(f"arimul size with {name} truncated to 1000 bytes exits 2 naming the file")
    folder = tmp_path / "lut"
    folder.mkdir()
    for table in sorted(TABLES.glob("*.npz")):
        (folder / table.name).symlink_to(table)
    (folder / name).unlink()
    (folder / name).write_bytes(((TABLES / name).read_bytes())[:1000])
    out = tmp_path / "size" / "ldo.sizing.yaml"
    assert cli.main(["size", str(SPEC), "--tables", str(folder), "--out", str(out), "--workers", "1"]) == 2
    error = capsys.readouterr().err
    print(f"  {error.strip().splitlines()[-1]}")
    assert not out.parent.exists()
    assert name in error


def _predict(corner, temp="27", load="1e-3"):
    return cli.main(["predict", "--spec", str(SPEC), "--sizing", str(SIZING), "--tables", str(TABLES),
                     "--corner", corner, "--temp", temp, "--vin", "1.5", "--load", load])


def test_predict_refuses_an_unknown_corner(capsys):
    print("arimul predict at corner xx exits 2 naming the corner")
    assert _predict("xx") == 2
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "'xx' is not a corner" in error


def test_predict_prints_the_figures(capsys):
    print("arimul predict at tt, 27 C, VIN 1.5 V, 1 mA prints pm_deg and the rest with status 0")
    assert _predict("tt") == 0
    out = capsys.readouterr().out
    for name in ("pm_deg", "gm_db", "ugf_hz", "zeta", "ceq_pf", "vout_v"):
        assert f"\n{name} = " in out, name


def test_point_prediction_matches_the_sizing_file(spec, committed):
    print("point_prediction() at tt, 27 C, VIN 1.5 V, 5 mA against the sizing file's heavy-load figures")
    figures = size.point_prediction(spec, committed, TABLES, "tt", 27, 1.5, 5e-3)
    stored = committed["predictions"]["tt_27_1.5"]["heavy"]
    for name in ("pm_deg", "ugf_hz", "zeta", "vout_v"):
        assert figures[name] == pytest.approx(stored[name], rel=1e-5), name


@pytest.mark.parametrize("corner,temp,field", [("xx", 27, "corner"), ("tt", 26, "temp")])
def test_point_prediction_refuses_a_condition_without_data(spec, committed, corner, temp, field):
    print(f"point_prediction() at corner {corner}, {temp} C is refused on {field}")
    with pytest.raises(InputError) as e:
        size.point_prediction(spec, committed, TABLES, corner, temp, 1.5, 1e-3)
    assert e.value.field == field


@pytest.mark.parametrize("peak_db, caught", [(-2.0, True), (-4.0, False)])
def test_robust_margin_sees_a_peak_within_the_gain_error(monkeypatch, peak_db, caught):
    print(f"robust_margins(): a resonant peak at {peak_db:g} dB past a 90 deg crossing, "
          f"{'inside' if caught else 'outside'} the {size.GAIN_ERROR_DB:g} dB gain error")
    f = model.frequencies(1.0, 1e8, 100)
    w0, wp = 2 * math.pi * 1e3, 2 * math.pi * 1e6
    zeta = 0.05

    # Build an integrator through 1 kHz with a lightly damped pair at 1 MHz, peaking at peak_db
    def loop_gain(lp, s):
        pair = 1 / (1 + 2 * zeta * s / wp + (s / wp) ** 2)
        height = (w0 / wp) / (2 * zeta)
        return w0 / s * pair * 10 ** (peak_db / 20) / height

    monkeypatch.setattr(model, "loop_gain", loop_gain)
    nominal = size.loop_margins(None, f)
    robust = size.robust_margins(None, f)
    assert nominal.crossings == 1 and nominal.pm_deg > 85
    if caught:
        assert robust.pm_deg < 20 and robust.crossings == 3
    else:
        assert robust.pm_deg == pytest.approx(nominal.pm_deg, abs=5)


@pytest.mark.parametrize("reverse", [False, True])
def test_compensation_past_the_target_takes_the_better_line(monkeypatch, spec, reverse):
    target = size.PM_TARGET_DEG
    print(f"choose_compensation(): Kx 2 at 70 deg against Kx 4 at {target + 0.1:g} deg with better line "
          f"regulation goes to Kx 4, and Kx 4 just under {target:g} deg goes to Kx 2, "
          f"{'reversed' if reverse else 'listed'} order")
    line = lambda kx, m3: 4.0e-3 if kx == 4 else 4.1e-3
    best, pm = _search(monkeypatch, spec, lambda kx, *c: 70.0 if kx == 2 else target + 0.1, reverse=reverse,
                       line_of=line)
    assert best[0] == 4 and pm == target + 0.1
    best, pm = _search(monkeypatch, spec, lambda kx, *c: 70.0 if kx == 2 else target - 0.1, reverse=reverse,
                       line_of=line)
    assert best[0] == 2 and pm == 70.0


@pytest.mark.parametrize("reverse", [False, True])
def test_compensation_past_the_pm_target_takes_the_better_damping(monkeypatch, spec, reverse):
    target = size.ZETA_TARGET
    print(f"choose_compensation(): both Kx past the PM target, Kx 2 with zeta {target - 0.01:g} and better line "
          f"regulation against Kx 4 with zeta {target:g} goes to Kx 4; past the zeta target too, to Kx 2, "
          f"{'reversed' if reverse else 'listed'} order")
    line = lambda kx, m3: 4.0e-3 if kx == 2 else 4.1e-3
    pm = lambda *c: size.PM_TARGET_DEG + 5
    best, _ = _search(monkeypatch, spec, pm, reverse=reverse, line_of=line,
                      zeta_of=lambda kx, *c: target if kx == 4 else target - 0.01)
    assert best[0] == 4
    best, _ = _search(monkeypatch, spec, pm, reverse=reverse, line_of=line,
                      zeta_of=lambda kx, *c: target + 0.1 if kx == 4 else target + 0.01)
    assert best[0] == 2


# Loops of a load sweep whose pass device runs at a gm/ID of 10 /V, with Kx Cc ro1 / CL set so that
# k = gmp Kx Cc ro1 / CL of "Design of an LDO with capacitor multiplier", eq. (8), is 1 near 224 uA
PASS_GM_PER_A = 10.0
COARSE = model.frequencies(1, 1e8, 20)


def _sweep_loop(load):
    return model.LoopParameters(gm2=25e-6, ro1=1e7, c1=0.5e-12, gmp=PASS_GM_PER_A * load, rl=1.0 / load, cl=1e-6,
                                cc=11e-12, gm3=100e-6, kx=4)


def _k(lp):
    return lp.gmp * lp.kx * lp.cc * lp.ro1 / lp.cl


SWEEP_LOADS = tuple(10e-6 * 500 ** (i / 14) for i in range(15))


def test_sweep_figures_least_pm_lies_inside_the_sweep_near_k_of_one():
    print("sweep_figures(): least PM over 10 uA to 5 mA, k passing 1 inside the sweep")
    points = {load: _sweep_loop(load) for load in SWEEP_LOADS}

    # Print each load's margin and damping
    print(f"{'load_ua':>9} {'k':>7} {'pm_deg':>7} {'zeta':>6}")
    for load, lp in points.items():
        pm = size.loop_margins(lp, COARSE).pm_deg
        print(f"{load * 1e6:9.3g} {_k(lp):7.3g} {pm:7.2f} {model.closed_loop_damping(lp)[0]:6.3f}")

    # Check the summary against the table
    figures = size.sweep_figures(points, COARSE)
    print(f"  least PM {figures['pm_min_deg']:.2f} deg at {figures['at_load_a'] * 1e6:.3g} uA, "
          f"k {_k(points[figures['at_load_a']]):.3g}; least zeta {figures['zeta_min']:.3f} at "
          f"{figures['zeta_at_load_a'] * 1e6:.3g} uA")
    assert figures["at_load_a"] not in (SWEEP_LOADS[0], SWEEP_LOADS[-1])
    assert 0.5 < _k(points[figures["at_load_a"]]) < 2
    assert figures["pm_min_deg"] == min(size.loop_margins(lp, COARSE).pm_deg for lp in points.values())
    assert figures["pm_min_deg"] < size.loop_margins(points[SWEEP_LOADS[0]], COARSE).pm_deg - 20
    assert figures["pm_min_deg"] < size.loop_margins(points[SWEEP_LOADS[-1]], COARSE).pm_deg - 20
    assert figures["crossings_max"] == 1 and figures["loads"] == 15


def test_sweep_figures_do_not_depend_on_the_order_of_the_loads():
    print("sweep_figures(): the same loads inserted ascending and descending give the same figures")
    ascending = size.sweep_figures({load: _sweep_loop(load) for load in SWEEP_LOADS}, COARSE)
    descending = size.sweep_figures({load: _sweep_loop(load) for load in reversed(SWEEP_LOADS)}, COARSE)
    assert ascending == descending


@pytest.mark.parametrize("pair", [(10e-6, 224e-6), (224e-6, 5e-3)], ids=["heavier least", "lighter least"])
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_sweep_figures_take_the_least_damping(pair, order):
    loads = pair if order == "ascending" else pair[::-1]
    points = {load: _sweep_loop(load) for load in loads}
    damping = {load: model.closed_loop_damping(lp) for load, lp in points.items()}
    least = min(damping, key=lambda load: damping[load][0])
    print(f"sweep_figures(): zeta {', '.join(f'{damping[x][0]:.3f} at {x * 1e6:g} uA' for x in loads)}, "
          f"{order} insertion")
    assert damping[pair[0]][0] != damping[pair[1]][0]
    figures = size.sweep_figures(points, COARSE)
    assert figures["zeta_min"] == damping[least][0]
    assert figures["zeta_at_load_a"] == least
    assert figures["f_pair_hz"] == damping[least][1]


@pytest.mark.parametrize("counts", [(1, 3), (3, 1)], ids=["heavier most", "lighter most"])
def test_sweep_figures_take_the_most_crossings(monkeypatch, counts):
    loads = (10e-6, 5e-3)
    points = {load: _sweep_loop(load) for load in loads}
    margins = {id(points[load]): SimpleNamespace(pm_deg=60.0 + k, crossings=count)
               for k, (load, count) in enumerate(zip(loads, counts))}
    monkeypatch.setattr(size, "loop_margins", lambda lp, f: margins[id(lp)])
    print(f"sweep_figures(): {counts[0]} and {counts[1]} unity crossings at 10 uA and 5 mA")
    assert size.sweep_figures(points, COARSE)["crossings_max"] == 3


def test_sweep_figures_refuse_an_empty_sweep():
    print("sweep_figures() of no load is refused")
    with pytest.raises(ValueError, match="no load"):
        size.sweep_figures({}, COARSE)


SWEEP_SUMMARY = ("pm_min_deg", "at_load_a", "crossings_max", "zeta_min", "zeta_at_load_a", "f_pair_hz")


def test_predict_without_a_load_prints_the_sweep(capsys, spec, committed):
    status = cli.main(["predict", "--spec", str(SPEC), "--sizing", str(SIZING), "--tables", str(TABLES),
                       "--corner", "tt", "--temp", "27", "--vin", "1.5"])
    out = capsys.readouterr().out
    print("arimul predict at tt, 27 C, VIN 1.5 V without --load prints the sweep's least figures, and its "
          "least PM is the least of point_prediction() over the sweep's loads")
    assert status == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert set(printed) == set(SWEEP_SUMMARY)

    # Predict each load alone
    each = {load: size.point_prediction(spec, committed, TABLES, "tt", 27, 1.5, load)["pm_deg"]
            for load in size.sweep_loads(spec)}
    least = min(each, key=each.get)
    print(f"  printed {printed['pm_min_deg']:.6g} deg at {printed['at_load_a']:.6g} A, "
          f"point_prediction() {each[least]:.6g} deg at {least:.6g} A")
    assert printed["pm_min_deg"] == pytest.approx(each[least], rel=1e-5)
    assert printed["at_load_a"] == pytest.approx(least, rel=1e-5)
