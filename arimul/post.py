"""signoff post scripts."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import circuit, model, predict, render, size
from . import ringing as ringingmod
from . import sizing as sizingmod
from . import spec as specmod
from . import startup as startupmod
from .errors import InputError
from .spice import SimulationError, parse_prints, read_wrdata

CEQ_PRINTS = ("ceq_lf_pf", "fp_meas_hz")
# Return ratios the loop bench writes, one file a load end
LOOP_FILES = {"light": "loop_light.txt", "heavy": "loop_heavy.txt"}


def relative_error_pct(measured, predicted):
    """abs(measured - predicted) / predicted, in percent. The error is read against the prediction."""
    if not predicted > 0:
        raise ValueError(f"prediction {predicted!r} is not positive")
    return 100.0 * abs(measured - predicted) / predicted


def _env(name, kind=str):
    raw = os.environ.get(name)
    if raw is None or raw == "":
        raise InputError("environment", name, "not set (run by signoff)")
    try:
        return kind(raw)
    except ValueError:
        raise InputError("environment", name, f"not a {kind.__name__}: {raw!r}") from None



def _run_prints(names):
    """The run folder $SIGNOFF_DIR and the deck's prints of names in its run.log. A missing log or print is an
    error."""
    run_dir = Path(_env("SIGNOFF_DIR"))
    log = run_dir / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as e:
        raise SimulationError(f"{log}: cannot be read: {e.strerror}") from None
    return run_dir, parse_prints(text, names, source=str(log))

def corner_rc(limits_path, corner):
    """The res and cap corners ('nom', 'high', 'low') of a named corner in the included limits file."""
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except OSError as e:
        raise InputError(limits_path, "(file)", f"cannot be read: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise InputError(limits_path, "(file)", f"not valid TOML: {e}") from None
    for c in data.get("corner", []):
        if c.get("name") == corner:
            return c.get("res", "nom"), c.get("cap", "nom")
    raise InputError(limits_path, "corner", f"no corner named '{corner}'")


def conditions(limits_path):
    """The run's conditions from signoff's environment and the cap corner of its named corner."""
    corner = _env("SIGNOFF_CORNER")
    return predict.Conditions(
        process=_env("SIGNOFF_PROCESS"), temp_c=_env("SIGNOFF_TEMP", float), vin=_env("SIGNOFF_VDD", float),
        ibias_scale=_env("SIGNOFF_IBIAS_SCALE", float), cap_corner=corner_rc(limits_path, corner)[1])


def ceq_figures(measured, prediction):
    """The ceq bench's figures against the prediction, Ceq at the measured fp/10 and fp itself."""
    f_tenth = measured["fp_meas_hz"] / 10
    ceq_pred = prediction.effective(f_tenth)
    return {
        "gm4_pred_us": prediction.gm_sense * 1e6,
        "cx_pred_ff": prediction.cx * 1e15,
        "cc2_pred_pf": prediction.cc2 * 1e12,
        "ceq_pred_pf": ceq_pred * 1e12,
        "fp_pred_hz": prediction.fp,
        "ceq_err_pct": relative_error_pct(measured["ceq_lf_pf"] * 1e-12, ceq_pred),
        "ceq_pole_err_pct": relative_error_pct(measured["fp_meas_hz"], prediction.fp),
    }


def ceq(args):
    """Read the deck's prints in $SIGNOFF_DIR/run.log, predict them for the run's own conditions and print
    the errors as `name = value`. Missing or garbled output, environment or input exits non-zero."""
    # Read the run's prints
    run_dir, measured = _run_prints(CEQ_PRINTS)
    log = run_dir / "run.log"
    for name, value in measured.items():
        if not value > 0:
            raise SimulationError(f"{log}: {name} = {value}: not positive")

    # Predict for the run's conditions from the gm/ID tables
    sizing = sizingmod.load(args.sizing)
    cond = conditions(args.limits)
    op = predict.capmult_op(sizing, cond, args.tables)

    # Print the errors
    for name, value in ceq_figures(measured, predict.ceq_prediction(sizing, cond, op)).items():
        print(f"{name} = {value:.6g}")


def read_return_ratio(path):
    """Frequencies (Hz) and the complex return ratio from an ngspice wrdata file of one complex vector
    (columns: frequency, real, imaginary). A missing, short, garbled or non-finite file is an error."""
    data = np.array(read_wrdata(path, ("frequency", "real", "imaginary"), 3, "a sweep"))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def margin_figures(end, f, t):
    """The measured margins of one load end, least phase margin over every unity crossing."""
    try:
        m = model.phase_margin(f, t)
    except ValueError as e:
        raise SimulationError(f"loop at {end} load: {e}") from None
    figures = {f"pm_{end}_deg": m.pm_deg, f"ugf_{end}_hz": m.ugf_hz, f"crossings_{end}": m.crossings}
    if math.isfinite(m.gm_db):
        figures[f"gm_{end}_db"] = m.gm_db
    return figures


def loop_conditions(limits_path):
    corner = _env("SIGNOFF_CORNER")
    res, cap = corner_rc(limits_path, corner)
    return circuit.Conditions(process=_env("SIGNOFF_PROCESS"), temp_c=_env("SIGNOFF_TEMP", float),
                              vin=_env("SIGNOFF_VDD", float), ibias_scale=_env("SIGNOFF_IBIAS_SCALE", float),
                              res_corner=res, cap_corner=cap)


def predicted_pm(ldo, cond, load):
    """The model's least phase margin at one condition and load."""
    try:
        op = ldo.operating_point(cond, load)
    except ValueError as e:
        raise InputError("prediction", cond.name, f"no operating point at {load:g} A: {e}") from None
    return size.loop_margins(ldo.loop_parameters(op), model.frequencies(0.1, 1e9, 50)).pm_deg


def loop(args):
    """Measure both load ends' margins from the return ratios in $SIGNOFF_DIR, predict them for the run's
    own conditions and print the figures and the errors as `name = value`."""
    # Measure the margins
    run_dir = Path(_env("SIGNOFF_DIR"))
    figures = {}
    for end, name in LOOP_FILES.items():
        figures.update(margin_figures(end, *read_return_ratio(run_dir / name)))

    # Predict them for the run's conditions from the gm/ID tables
    spec = specmod.load(args.spec)
    sizing = sizingmod.load(args.sizing)
    cond = loop_conditions(args.limits)
    ldo = circuit.Ldo(sizing, circuit.Tables(args.tables, kit=sizing["kit"]), spec)
    for end, load in (("light", spec["load"]["min_a"]), ("heavy", spec["load"]["max_a"])):
        predicted = predicted_pm(ldo, cond, load)
        figures[f"pm_{end}_pred_deg"] = predicted
        figures[f"pm_{end}_err_deg"] = abs(predicted - figures[f"pm_{end}_deg"])

    # Print them
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def sweep_margins(run_dir, probe, points):
    """Margins at every load of the sweep from the files loop_PROBETAG.txt: each load's figures and the
    least PM, the load where it lies, the least gain margin and the most unity crossings, named with the
    probe's letter (s at VSNS, g in the pass gate lead)."""
    figures = {}
    least = (math.inf, None)
    gm_least = math.inf
    crossings = 0
    for tag, load in points:
        f, t = read_return_ratio(run_dir / f"loop_{probe}{tag}.txt")
        try:
            m = model.phase_margin(f, t)
        except ValueError as e:
            raise SimulationError(f"loop probe {probe} at {load * 1e6:g} uA: {e}") from None
        figures[f"pm_{probe}{tag}_deg"] = m.pm_deg
        figures[f"crossings_{probe}{tag}"] = m.crossings
        if math.isfinite(m.gm_db):
            figures[f"gm_{probe}{tag}_db"] = m.gm_db
        if m.pm_deg < least[0]:
            least = (m.pm_deg, load)
        gm_least = min(gm_least, m.gm_db)
        crossings = max(crossings, m.crossings)
    name = "" if probe == "s" else "gate_"
    summary = {f"pm_{name}min_deg": least[0], f"pm_{name}min_load_ua": least[1] * 1e6,
               f"crossings_{name}max": crossings}
    if math.isfinite(gm_least):
        summary[f"gm_{name}min_db"] = gm_least
    return summary, figures


def loop_sweep(args):
    """The least PM over the load sweep from the return ratios in $SIGNOFF_DIR at VSNS and in the pass
    gate lead, and the model's least PM at VSNS over the same loads for the run's own conditions."""
    # Measure every load at both probes
    run_dir = Path(_env("SIGNOFF_DIR"))
    spec = specmod.load(args.spec)
    points = render.sweep_points(spec)
    summary, figures = sweep_margins(run_dir, "s", points)
    gate_summary, gate_figures = sweep_margins(run_dir, "g", points)
    loads = {f"load_{tag}_ua": load * 1e6 for tag, load in points}

    # Predict the least PM at VSNS over the same loads
    sizing = sizingmod.load(args.sizing)
    cond = loop_conditions(args.limits)
    ldo = circuit.Ldo(sizing, circuit.Tables(args.tables, kit=sizing["kit"]), spec)
    predicted = min(predicted_pm(ldo, cond, load) for _, load in points)
    summary["pm_min_pred_deg"] = predicted
    summary["pm_min_err_deg"] = abs(predicted - summary["pm_min_deg"])

    # Print them
    for name, value in {**summary, **gate_summary, **loads, **figures, **gate_figures}.items():
        print(f"{name} = {value:.6g}")


def ringing(args):
    """Measure the ringing of every tag's load step from the waveforms in $SIGNOFF_DIR and print each
    ratio and the greatest as `name = value`."""
    run_dir = Path(_env("SIGNOFF_DIR"))
    figures = {}
    ratios = []
    damp_count = len(render.damp_loads(specmod.load(args.spec), sizingmod.load(args.sizing)))
    for tag, name in ringingmod.files(damp_count).items():
        # Measure one tag
        path = run_dir / name
        t, v = ringingmod.read_waveform(path)
        try:
            m = ringingmod.ringing_ratio(t, v)
        except ValueError as e:
            raise SimulationError(f"{path}: {e}") from None

        # Keep its figures
        ratios.append(m.ratio)
        figures[f"ringing_{tag}"] = m.ratio
        figures[f"ringing_{tag}_first_mv"] = m.first_v * 1e3
        if m.second_s is not None:
            figures[f"ringing_{tag}_second_us"] = m.second_s * 1e6
    figures["ringing_max"] = max(ratios)

    # Print them
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def startup(args):
    """Measure VOUT's overshoot and settling, the input current and VIN's sag after every tag's start-up event
    from the waveforms in $SIGNOFF_DIR and the settled values in its run.log, and print each tag's figures and
    the greatest as `name = value`."""
    # Read the settled values
    run_dir, settled = _run_prints([f"settled_{tag}_v" for tag in startupmod.TAGS])
    bench = render.BENCHES["startup.sp.j2"]

    span = (bench["event_s"], bench["window_s"])
    figures = {}
    currents = []
    sags = {}
    unsettled = []
    for tag, name in startupmod.files().items():
        # Measure one tag
        path = run_dir / name
        t, vout, vin, iin = startupmod.read_waveforms(path)
        try:
            currents.append(startupmod.peak_current_a(t, iin, *span))
            sags[tag] = startupmod.sag_v(t, vin, *span)
            r = startupmod.response(t, vout, settled[f"settled_{tag}_v"], *span)
        except ValueError as e:
            unsettled.append(f"{path}: {e}")
            continue

        # Keep its figures
        figures[f"overshoot_{tag}_mv"] = r.overshoot_v * 1e3
        figures[f"settle_{tag}_us"] = r.settle_s * 1e6

    # Print every tag that settled, so that a failed run still shows the others in its log, with the
    # reason last, where signoff quotes it
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if unsettled:
        sys.stdout.flush()
        raise SimulationError("; ".join(unsettled))

    # Take the greatest over the tags
    greatest = {
        "overshoot_mv": max(figures[f"overshoot_{tag}_mv"] for tag in startupmod.TAGS),
        "settle_us": max(figures[f"settle_{tag}_us"] for tag in startupmod.TAGS),
        "iin_peak_ma": max(currents) * 1e3,
        "vin_sag_mv": sags["store_light"] * 1e3,
        "vin_sag_heavy_mv": sags["store_heavy"] * 1e3,
    }
    for name, value in greatest.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m arimul.post", description=__doc__)
    sub = p.add_subparsers(dest="bench", required=True)
    c = sub.add_parser("ceq", help="the capacitor multiplier's Ceq and pole against the prediction")
    c.add_argument("--limits", default="signoff/capmult.limits.toml")
    c.add_argument("--sizing", default="designs/ldo.sizing.yaml")
    c.add_argument("--tables", default="build/lut", help="gm/ID tables (default: build/lut)")
    c.set_defaults(func=ceq)
    for name, func, about in (
            ("loop", loop, "the loop's margins at both load ends against the prediction"),
            ("loop_sweep", loop_sweep, "the least PM over the load sweep at VSNS, against the prediction, "
                                       "and in the pass gate lead")):
        lp = sub.add_parser(name, help=about)
        lp.add_argument("--limits", default="signoff/ldo.limits.toml")
        lp.add_argument("--spec", default="specs/ldo.yaml")
        lp.add_argument("--sizing", default="designs/ldo.sizing.yaml")
        lp.add_argument("--tables", default="build/lut", help="gm/ID tables (default: build/lut)")
        lp.set_defaults(func=func)
    rg = sub.add_parser("ringing", help="the output's ringing after a small load step, greatest of every tag")
    rg.add_argument("--spec", default="specs/ldo.yaml")
    rg.add_argument("--sizing", default="designs/ldo.sizing.yaml")
    rg.set_defaults(func=ringing)
    su = sub.add_parser("startup", help="the output's overshoot and settling after every start-up event, greatest "
                                        "of every tag, with the input current and VIN's sag")
    su.set_defaults(func=startup)
    args = p.parse_args(argv)
    try:
        args.func(args)
    except InputError as e:
        print(f"arimul.post: {e}", file=sys.stderr)
        return 2
    except (SimulationError, ValueError) as e:
        print(f"arimul.post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
