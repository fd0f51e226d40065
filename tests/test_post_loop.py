"""Loop post script tests."""

import shutil

import numpy as np
import pytest

from arimul import circuit, post, sizing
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
