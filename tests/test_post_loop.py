"""Loop post script tests."""

import math
import shutil

import numpy as np
import pytest

from arimul import circuit, model, post, sizing
from conftest import CASES

RECORDED = CASES / "loop_run_tt_27_1.5"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD",
               "SIGNOFF_IBIAS_SCALE")
# Margins of the recorded files as the signoff run that wrote them reported them
RECORDED_MARGINS = {"pm_light_deg": 83.276, "ugf_light_hz": 3568.17, "crossings_light": 1, "gm_light_db": 43.0128,
                    "pm_heavy_deg": 35.8399, "ugf_heavy_hz": 178187, "crossings_heavy": 3, "gm_heavy_db": 10.5521}


@pytest.fixture
def run_dir(tmp_path, monkeypatch, root):
    """A copy of the recorded tt 27 C, 1.5 V run with signoff's environment set for it."""
    monkeypatch.chdir(root)
    for name in post.LOOP_FILES.values():
        shutil.copy(RECORDED / name, tmp_path / name)
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
              "SIGNOFF_VDD": "1.5", "SIGNOFF_IBIAS_SCALE": "1.0"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def refused(capsys, code=1):
    """Run the loop script, expect it to fail with code and return its reason."""
    assert post.main(["loop"]) == code
    out, err = capsys.readouterr()
    print(err.strip())
    assert " = " not in out
    return err


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def write_ratio(path, f, t):
    np.savetxt(path, np.column_stack([f, t.real, t.imag]), fmt="%.10e")


def test_missing_file_fails(run_dir, capsys):
    (run_dir / "loop_heavy.txt").unlink()
    err = refused(capsys)
    assert "loop_heavy.txt" in err and "cannot be read" in err


def test_garbled_line_fails(run_dir, capsys):
    edit_line(run_dir / "loop_light.txt", 40, lambda line: line.replace("e", "x", 1))
    err = refused(capsys)
    assert "loop_light.txt:41" in err and "not a number" in err


@pytest.mark.parametrize("change", [lambda line: " ".join(line.split()[:2]) + "\n",
                                    lambda line: line.rstrip() + " 0.0\n"], ids=["two", "four"])
def test_wrong_column_count_fails(run_dir, capsys, change):
    edit_line(run_dir / "loop_heavy.txt", 100, change)
    err = refused(capsys)
    assert "loop_heavy.txt:101" in err and "columns" in err


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(run_dir, capsys, value):
    edit_line(run_dir / "loop_light.txt", 200, lambda line: " ".join(line.split()[:2] + [value]) + "\n")
    err = refused(capsys)
    assert "loop_light.txt" in err and "not finite" in err


def test_too_short_a_sweep_fails(run_dir, capsys):
    path = run_dir / "loop_light.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:2]))
    err = refused(capsys)
    assert "too few" in err


def test_frequencies_out_of_order_fail(run_dir, capsys):
    f, t = post.read_return_ratio(RECORDED / "loop_light.txt")
    f[[50, 51]] = f[[51, 50]]
    write_ratio(run_dir / "loop_light.txt", f, t)
    err = refused(capsys)
    assert "light" in err and "ascending" in err


def test_sweep_starting_below_unity_fails(run_dir, capsys):
    f, t = post.read_return_ratio(RECORDED / "loop_heavy.txt")
    write_ratio(run_dir / "loop_heavy.txt", f, t / (2 * abs(t[0])))
    err = refused(capsys)
    assert "heavy" in err and "below unity" in err


def test_sweep_without_a_crossing_fails(run_dir, capsys):
    f = np.logspace(-1, 8, 361)
    write_ratio(run_dir / "loop_light.txt", f, np.full(f.shape, 10.0 + 0j))
    err = refused(capsys)
    assert "light" in err and "no unity crossing" in err


@pytest.mark.parametrize("name", ENVIRONMENT)
def test_missing_environment_fails(run_dir, capsys, monkeypatch, name):
    monkeypatch.delenv(name)
    err = refused(capsys, code=2)
    assert name in err and "not set" in err


def test_unknown_corner_fails(run_dir, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    err = refused(capsys, code=2)
    assert "nokit_corner" in err


def test_post_on_a_recorded_run(run_dir, capsys, root, spec, tables):
    assert post.main(["loop"]) == 0
    out = {name: float(value) for name, value in
           (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    print("recorded tt 27 C, 1.5 V run:", ", ".join(f"{k} {v:g}" for k, v in out.items()))

    # Check the measured margins
    for name, value in RECORDED_MARGINS.items():
        assert out[name] == pytest.approx(value, rel=1e-5), name

    # Predict each end at the run's conditions and compare the errors
    ldo = circuit.Ldo(sizing.load(root / "designs/ldo.sizing.yaml"), tables, spec)
    cond = circuit.Conditions(process="tt", temp_c=27.0, vin=1.5, ibias_scale=1.0)
    for end, load in (("light", spec["load"]["min_a"]), ("heavy", spec["load"]["max_a"])):
        predicted = post.predicted_pm(ldo, cond, load)
        assert out[f"pm_{end}_pred_deg"] == pytest.approx(predicted, rel=1e-5)
        assert out[f"pm_{end}_err_deg"] == pytest.approx(abs(predicted - out[f"pm_{end}_deg"]), abs=1e-3)
    assert len(out) == len(RECORDED_MARGINS) + 4


# Synthetic return ratios for the load sweep: three real poles crossing unity at 10 kHz with a known PM.
# The first pole sits three decades below the crossing and the third three times above it, so the phase
# passes -180 deg and every load has a finite gain margin.
SWEEP_F = np.logspace(-1, 8, 361)
CROSSING_W = 2 * math.pi * 1e4


def three_pole(pm_deg):
    p1, p3 = CROSSING_W / 1e3, 3 * CROSSING_W
    rest = 180.0 - pm_deg - math.degrees(math.atan(1e3) + math.atan(1 / 3))
    p2 = CROSSING_W / math.tan(math.radians(rest))
    poles = (p1, p2, p3)
    a0 = math.prod(abs(1 + 1j * CROSSING_W / p) for p in poles)
    s = 2j * math.pi * SWEEP_F
    return a0 / math.prod(1 + s / p for p in poles)


def rising(count):
    return [50.0 + 1.5 * i for i in range(count)]


def falling(count):
    return [71.0 - 1.5 * i for i in range(count)]


@pytest.fixture
def sweep_points(root):
    from arimul import render, spec as specmod
    return render.sweep_points(specmod.load(root / "specs/ldo.yaml"))


@pytest.fixture
def sweep_dir(run_dir, sweep_points):
    """The recorded run's environment with a synthetic return ratio for every load at both probes."""
    def write(pm_vsns, pm_gate):
        for probe, values in (("s", pm_vsns), ("g", pm_gate)):
            for (tag, _), pm in zip(sweep_points, values):
                write_ratio(run_dir / f"loop_{probe}{tag}.txt", SWEEP_F, three_pole(pm))
    return write


def sweep_refused(capsys):
    status = post.main(["loop_sweep"])
    out, err = capsys.readouterr()
    print(f"  status {status}: {err.strip()}")
    assert status != 0
    assert " = " not in out
    return err


def sweep_figures(capsys):
    assert post.main(["loop_sweep"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("shapes", [(rising, falling), (falling, rising)], ids=["vsns rising", "vsns falling"])
def test_loop_sweep_takes_the_least_at_each_probe(sweep_dir, sweep_points, capsys, root, spec, tables, shapes):
    count = len(sweep_points)
    pm_vsns, pm_gate = shapes[0](count), shapes[1](count)
    sweep_dir(pm_vsns, pm_gate)
    out = sweep_figures(capsys)
    print(f"loop_sweep: PM {pm_vsns[0]:g} to {pm_vsns[-1]:g} deg at VSNS and {pm_gate[0]:g} to {pm_gate[-1]:g} "
          f"deg at the gate, lightest first; least {out['pm_min_deg']:.2f} deg at {out['pm_min_load_ua']:g} uA "
          f"and {out['pm_gate_min_deg']:.2f} deg at {out['pm_gate_min_load_ua']:g} uA")

    # Check each probe's least PM and its load
    for probe, name, values in (("s", "", pm_vsns), ("g", "gate_", pm_gate)):
        least = min(range(count), key=lambda i: values[i])
        assert out[f"pm_{name}min_deg"] == pytest.approx(values[least], abs=0.05)
        assert out[f"pm_{name}min_load_ua"] == pytest.approx(sweep_points[least][1] * 1e6, rel=1e-5)
        assert out[f"crossings_{name}max"] == 1
        for (tag, _), pm in zip(sweep_points, values):
            assert out[f"pm_{probe}{tag}_deg"] == pytest.approx(pm, abs=0.05)

        # Check the least gain margin against each file's own
        margins = [model.phase_margin(SWEEP_F, three_pole(pm)).gm_db for pm in values]
        assert out[f"gm_{name}min_db"] == pytest.approx(min(margins), rel=1e-5)
        assert margins[0] != margins[-1]

    # Check the prediction at VSNS
    ldo = circuit.Ldo(sizing.load(root / "designs/ldo.sizing.yaml"), tables, spec)
    cond = circuit.Conditions(process="tt", temp_c=27.0, vin=1.5, ibias_scale=1.0)
    predicted = min(post.predicted_pm(ldo, cond, load) for _, load in sweep_points)
    assert out["pm_min_pred_deg"] == pytest.approx(predicted, rel=1e-5)
    assert out["pm_min_err_deg"] == pytest.approx(abs(predicted - out["pm_min_deg"]), abs=1e-3)


def resonant(pm_deg):
    """The three-pole ratio with a resonant peak of 10 at three times the crossing, which lifts it over
    unity again, so that it crosses unity three times."""
    w, s = 3 * CROSSING_W, 2j * math.pi * SWEEP_F
    return three_pole(pm_deg) * (s ** 2 + 2 * 0.5 * w * s + w ** 2) / (s ** 2 + 2 * 0.05 * w * s + w ** 2)


@pytest.mark.parametrize("where", ["lightest", "heaviest"])
def test_loop_sweep_takes_the_most_crossings(sweep_dir, sweep_points, run_dir, capsys, where):
    count = len(sweep_points)
    sweep_dir(rising(count), falling(count))
    index = 0 if where == "lightest" else count - 1
    tag = sweep_points[index][0]
    write_ratio(run_dir / f"loop_s{tag}.txt", SWEEP_F, resonant(rising(count)[index]))
    expected = model.phase_margin(SWEEP_F, resonant(rising(count)[index])).crossings
    out = sweep_figures(capsys)
    print(f"loop_sweep: {expected} unity crossings at the {where} load at VSNS, one elsewhere: "
          f"crossings_max {out['crossings_max']:g}, at the gate {out['crossings_gate_max']:g}")
    assert expected == 3
    assert out[f"crossings_s{tag}"] == 3
    assert out["crossings_max"] == 3 and out["crossings_gate_max"] == 1


def test_loop_sweep_names_the_gate_figures(sweep_dir, sweep_points, capsys):
    count = len(sweep_points)
    sweep_dir(rising(count), falling(count))
    out = sweep_figures(capsys)
    gate = sorted(name for name in out if "gate" in name)
    print(f"loop_sweep: gate figures {', '.join(gate)}")
    assert gate == ["crossings_gate_max", "gm_gate_min_db", "pm_gate_min_deg", "pm_gate_min_load_ua"]

    # Check that every load has its own figures at both probes
    summary = {"pm_min_deg", "pm_min_load_ua", "crossings_max", "gm_min_db", "pm_min_pred_deg", "pm_min_err_deg"}
    each = {f"{kind}_{probe}{tag}{unit}" for tag, _ in sweep_points for probe in "sg"
            for kind, unit in (("pm", "_deg"), ("crossings", ""), ("gm", "_db"))}
    loads = {f"load_{tag}_ua" for tag, _ in sweep_points}
    assert set(out) == summary | set(gate) | each | loads


def test_loop_sweep_missing_gate_file_fails(run_dir, sweep_dir, sweep_points, capsys):
    print("loop_sweep: loop_g07.txt is missing")
    count = len(sweep_points)
    sweep_dir(rising(count), falling(count))
    (run_dir / "loop_g07.txt").unlink()
    err = sweep_refused(capsys)
    assert "loop_g07.txt" in err and "cannot be read" in err


@pytest.mark.parametrize("probe", ["s", "g"])
def test_loop_sweep_garbled_line_fails(run_dir, sweep_dir, sweep_points, capsys, probe):
    print(f"loop_sweep: a garbled line in loop_{probe}03.txt")
    count = len(sweep_points)
    sweep_dir(rising(count), falling(count))
    edit_line(run_dir / f"loop_{probe}03.txt", 40, lambda line: line.replace("e", "x", 1))
    err = sweep_refused(capsys)
    assert f"loop_{probe}03.txt:41" in err and "not a number" in err
