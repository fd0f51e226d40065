"""ceq post script tests."""

import math
import tomllib

import pytest

from arimul import kit, lut, post, predict, render, sizing, spice
from arimul.errors import InputError
from conftest import CASES, need

TABLES = "build/lut"
OP_PRINTS = ("gm4_s", "gds4_s", "cgg4_f", "vsg4_v")


@pytest.fixture
def limit(root):
    rows = tomllib.loads((root / "signoff/capmult.limits.toml").read_text())["spec"]
    limits = {r["name"]: r["max"] for r in rows}
    assert limits["ceq_err"] == limits["ceq_pole_err"]
    return limits["ceq_err"]


def fake_prediction(fp=1e6):
    cc2 = 1e-12
    return predict.CeqPrediction(kx=4.0, cc2=cc2, gm_sense=2 * math.pi * cc2 * fp, cx=0.0, fp=fp)


def test_relative_error_just_past_the_limit_on_each_side(limit):
    above, below = 1 + limit / 100 + 2e-4, 1 - limit / 100 - 2e-4
    assert post.relative_error_pct(above, 1.0) > limit
    assert post.relative_error_pct(below, 1.0) > limit
    assert post.relative_error_pct(1 + limit / 100 - 2e-4, 1.0) < limit


def test_relative_error_is_read_against_the_prediction(limit):
    # Swap measured and predicted, which must change the figure
    assert post.relative_error_pct(1.2002, 1.0) == pytest.approx(20.02)
    assert post.relative_error_pct(1.0, 1.2002) == pytest.approx(16.681, rel=1e-4)


def test_refuses_a_prediction_that_is_not_positive():
    with pytest.raises(ValueError):
        post.relative_error_pct(1.0, 0.0)


@pytest.mark.parametrize("scale", [1.2002, 0.7998])
def test_pole_error_just_past_20_percent(scale, limit):
    p = fake_prediction()
    f = post.ceq_figures({"fp_meas_hz": 1e6 * scale, "ceq_lf_pf": 4.0}, p)
    assert f["ceq_pole_err_pct"] == pytest.approx(20.02, rel=1e-6) and f["ceq_pole_err_pct"] > limit


@pytest.mark.parametrize("scale", [1.2002, 0.7998])
def test_ceq_error_just_past_20_percent(scale, limit):
    p = fake_prediction()
    pred_pf = p.effective(1e5) * 1e12          # at the measured fp / 10
    f = post.ceq_figures({"fp_meas_hz": 1e6, "ceq_lf_pf": pred_pf * scale}, p)
    assert f["ceq_err_pct"] == pytest.approx(20.02, rel=1e-6) and f["ceq_err_pct"] > limit
    assert f["ceq_pred_pf"] == pytest.approx(5.0 / 1.01, rel=1e-9)


def env_for(monkeypatch, run_dir, **over):
    values = {"SIGNOFF_DIR": str(run_dir), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
              "SIGNOFF_VDD": "1.2", "SIGNOFF_IBIAS_SCALE": "1.0"} | over
    for k, v in values.items():
        monkeypatch.setenv(k, v)


def test_missing_run_output_fails(tmp_path, monkeypatch, root):
    monkeypatch.chdir(root)
    env_for(monkeypatch, tmp_path)
    assert post.main(["ceq"]) != 0


@pytest.mark.parametrize("text", [
    "ceq_lf_pf = 5.01x\nfp_meas_hz = 9.8e5\n",            # garbled number
    "ceq_lf_pf = 5.01\n",                                   # a figure missing
    "ceq_lf_pf = 5.01\nfp_meas_hz = 9.8e5\nfp_meas_hz = 7.1e5\n",  # printed twice, differently
    "ceq_lf_pf = -5.01\nfp_meas_hz = 9.8e5\n",             # not positive
    "ceq_lf_pf = nan\nfp_meas_hz = 9.8e5\n",
])
def test_garbled_run_output_fails(tmp_path, monkeypatch, root, text, capsys):
    monkeypatch.chdir(root)
    (tmp_path / "run.log").write_text(text)
    env_for(monkeypatch, tmp_path)
    assert post.main(["ceq"]) == 1
    assert "_err_pct" not in capsys.readouterr().out


def recorded_run(run_dir):
    """The recorded ceq run (tests/cases/ceq_run_tt.txt) as the run's run.log."""
    (run_dir / "run.log").write_text((CASES / "ceq_run_tt.txt").read_text())


def test_missing_environment_fails(tmp_path, monkeypatch, root):
    monkeypatch.chdir(root)
    recorded_run(tmp_path)
    env_for(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert post.main(["ceq"]) == 2


def test_unknown_corner_fails(tmp_path, monkeypatch, root):
    monkeypatch.chdir(root)
    recorded_run(tmp_path)
    env_for(monkeypatch, tmp_path, SIGNOFF_CORNER="nokit_corner")
    assert post.main(["ceq"]) == 2


def need_table(root, process, temp):
    """Fail when M4's table is missing, because the prediction cannot run without it."""
    path = root / TABLES / lut.file_name(predict.M4_TABLE, process, temp)
    assert path.is_file(), f"{path} is missing; make the tables with `arimul lut --out {TABLES}`"


def test_post_on_a_recorded_run(tmp_path, monkeypatch, root, capsys):
    need_table(root, "tt", 27)
    monkeypatch.chdir(root)
    recorded_run(tmp_path)
    env_for(monkeypatch, tmp_path)
    assert post.main(["ceq"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print("recorded tt 27 C run against the tables:", ", ".join(f"{k} {v}" for k, v in out.items()))
    assert set(out) >= {"ceq_err_pct", "ceq_pole_err_pct", "fp_pred_hz", "ceq_pred_pf", "gm4_pred_us"}
    assert all(float(v) >= 0 for v in out.values())


def test_missing_table_fails(tmp_path, monkeypatch, root, capsys):
    monkeypatch.chdir(root)
    recorded_run(tmp_path)
    env_for(monkeypatch, tmp_path)
    assert post.main(["ceq", "--tables", str(tmp_path / "empty")]) == 2
    err = capsys.readouterr().err
    print(err.strip())
    assert "pfet_01v8_lvt_tt_27.npz" in err and "arimul lut" in err


@pytest.mark.parametrize("process,temp", [("sf", 27.0), ("tt", 25.0)])
def test_condition_without_a_table_is_refused(root, tmp_path, process, temp):
    s = sizing.load(root / "designs/ldo.sizing.yaml")

    # Offer only the tt 27 C table, so the sf corner and 25 C have none
    folder = tmp_path / "lut"
    folder.mkdir()
    name = lut.file_name(predict.M4_TABLE, "tt", 27)
    (folder / name).symlink_to(root / TABLES / name)
    with pytest.raises(InputError) as e:
        predict.capmult_op(s, predict.Conditions(process, temp, 1.5, 1.0, "nom"), folder)
    print(e.value)
    assert e.value.field == "table"
    assert lut.file_name(predict.M4_TABLE, process, temp) in e.value.path
    assert f"--corners {process} --temps {temp:g} --devices pfet_01v8_lvt" in e.value.reason


def test_prediction_moves_with_ibias_scale_and_cap_corner(root):
    """IBIAS x0.8 lowers gM4 and fp, and the cap-high MiM raises Ceq and lowers fp."""
    need_table(root, "tt", 27)
    s = sizing.load(root / "designs/ldo.sizing.yaml")

    # Read M4 at three conditions
    base = predict.Conditions("tt", 27.0, 1.5, 1.0, "nom")
    low_bias = predict.Conditions("tt", 27.0, 1.5, 0.8, "nom")
    cap_high = predict.Conditions("tt", 27.0, 1.5, 1.0, "high")
    op_base = predict.capmult_op(s, base, root / TABLES)
    op_low = predict.capmult_op(s, low_bias, root / TABLES)
    print(f"gM4 {op_base.gm_sense * 1e6:.3f} uS at IBIAS x1.0, {op_low.gm_sense * 1e6:.3f} uS at x0.8")
    assert op_low.gm_sense < 0.9 * op_base.gm_sense         # weak inversion, gm nearly follows the current

    # Compare the predictions
    p_base = predict.ceq_prediction(s, base, op_base)
    p_low = predict.ceq_prediction(s, low_bias, op_low)
    p_high = predict.ceq_prediction(s, cap_high, op_base)
    assert p_low.fp < p_base.fp
    assert p_high.cc2 > 1.1 * p_base.cc2 and p_high.fp < p_base.fp
    assert p_high.effective(1e3) > p_base.effective(1e3)


def op_by_ngspice(s, cond, folder):
    """M4 and M8 at cond from a single-device ngspice op (capmult_op.sp.j2), as the ceq bench biases them."""
    d = s["devices"]
    deck = render.environment().get_template("capmult_op.sp.j2").render(
        process=cond.process, temp_c=cond.temp_c, vin=cond.vin,
        i_m4=s["bias"]["i_m4_a"] * cond.ibias_scale,
        v_n1=round(cond.vin - s["operating_point"]["n1_below_vin_v"], 6),
        model_lib=kit.model_lib(s["kit"]), m4=d["M4"], m8=d["M8"])
    v = spice.run(deck, folder, OP_PRINTS, deck_name="capmult_op.sp")
    return predict.CapmultOp(gm4=v["gm4_s"], gds4=v["gds4_s"], cgg4=v["cgg4_f"], vsg4=v["vsg4_v"])


@pytest.mark.ngspice
@pytest.mark.parametrize("cond", [predict.Conditions("tt", 27.0, 1.5, 1.0, "nom"),
                                  predict.Conditions("ss", -40.0, 1.2, 0.8, "high")],
                         ids=["tt_27", "ss_m40"])
def test_tables_agree_with_the_op(tmp_path, root, cond):
    need("ngspice")
    need_table(root, cond.process, cond.temp_c)
    s = sizing.load(root / "designs/ldo.sizing.yaml")
    table = predict.capmult_op(s, cond, root / TABLES)
    op = op_by_ngspice(s, cond, tmp_path)
    print(f"{cond.process} {cond.temp_c:g} C: gM4 {table.gm_sense * 1e6:.4f} uS from the tables, "
          f"{op.gm_sense * 1e6:.4f} uS from the op; cgg4 {table.cgg4 * 1e15:.3f} fF and {op.cgg4 * 1e15:.3f} fF; "
          f"VSG {table.vsg4:.4f} V and {op.vsg4:.4f} V")
    assert table.gm_sense == pytest.approx(op.gm_sense, rel=0.02)
    assert table.cgg4 == pytest.approx(op.cgg4, rel=0.02)
