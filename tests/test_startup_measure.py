"""Start-up measure tests."""

import math

import numpy as np
import pytest

from arimul import post, render, spice, startup
from conftest import need

BENCH = render.BENCHES["startup.sp.j2"]
EVENT_S = BENCH["event_s"]
WINDOW_S = BENCH["window_s"]
END_S = EVENT_S + WINDOW_S
BAND = 0.01
SETTLED_V = 1.0

# RC network: a source through R into C, loaded by RL
R_OHM = 1e3
LOAD_OHM = 99e3
C_F = 0.1e-6
DIVIDER = LOAD_OHM / (R_OHM + LOAD_OHM)
TAU_S = C_F * R_OHM * LOAD_OHM / (R_OHM + LOAD_OHM)
EXCESS_V = 0.05 * DIVIDER
EDGE_S = 1e-9
DIP_S = 300e-6


def write_waveforms(path, t, vout, vin=None, iin=None):
    """A start-up file as ngspice wrdata writes it, with nine significant digits."""
    vin = np.full_like(t, 1.8) if vin is None else vin
    iin = np.zeros_like(t) if iin is None else iin
    np.savetxt(path, np.column_stack([t, vout, t, vin, t, iin]), fmt="%.8e")


def grid(step_s=50e-9):
    """Times over the whole run at step_s, which divides every knot time here."""
    return np.linspace(0, END_S, round(END_S / step_s) + 1)


def knots(points):
    """Times over the whole run and values through (time, value) points, flat outside them."""
    t = grid()
    times, values = zip(*points)
    return t, np.interp(t, times, values)


def decay(excess_v, tau_s, step_s=50e-9):
    """VOUT falling from SETTLED_V + excess_v at the event towards SETTLED_V with tau_s."""
    t = grid(step_s)
    return t, SETTLED_V + excess_v * np.exp(-np.clip(t - EVENT_S, 0, None) / tau_s)


# Settling band

@pytest.mark.parametrize("scale, settled", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_end_of_window_just_inside_and_past_the_band(scale, settled):
    # Pick tau so that the deviation at the window's end is scale times the band
    excess = 0.05
    tau = WINDOW_S / math.log(excess / (scale * BAND * SETTLED_V))
    t, v = decay(excess, tau)
    print(f"decay of {excess * 1e3:g} mV with tau {tau * 1e6:.3f} us ends at {scale} of the band")
    if settled:
        r = startup.response(t, v, SETTLED_V, EVENT_S, WINDOW_S)
        print(f"settle {r.settle_s * 1e6:.3f} us of a {WINDOW_S * 1e6:g} us window")
        assert r.settle_s == pytest.approx(tau * math.log(excess / (BAND * SETTLED_V)), rel=1e-6)
        assert r.overshoot_v == pytest.approx(excess, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="not settled") as e:
            startup.response(t, v, SETTLED_V, EVENT_S, WINDOW_S)
        print(e.value)


@pytest.mark.parametrize("scale", [0.999, 1.001], ids=["inside", "past"])
def test_start_just_inside_and_past_the_band(scale):
    # Start below the settled value so that the overshoot stays 0
    t, v = knots([(EVENT_S, SETTLED_V - scale * BAND * SETTLED_V), (EVENT_S + 100e-6, SETTLED_V)])
    r = startup.response(t, v, SETTLED_V, EVENT_S, WINDOW_S)
    print(f"start at {scale} of the band below: settle {r.settle_s * 1e9:.3f} ns, overshoot {r.overshoot_v}")
    assert r.overshoot_v == 0.0
    if scale < 1:
        assert r.settle_s == 0.0
    else:
        assert r.settle_s == pytest.approx(100e-6 * (1 - 1 / scale), rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)], ids=["greater first", "greater second"])
def test_two_peaks(first, second):
    t, v = knots([(EVENT_S, SETTLED_V), (EVENT_S + 100e-6, SETTLED_V + first), (EVENT_S + 200e-6, SETTLED_V),
                  (EVENT_S + 300e-6, SETTLED_V + second), (EVENT_S + 400e-6, SETTLED_V)])
    r = startup.response(t, v, SETTLED_V, EVENT_S, WINDOW_S)

    # The second peak's descent is the last exit, not the first peak's
    settle = 300e-6 + 100e-6 * (1 - BAND * SETTLED_V / second)
    print(f"peaks of {first * 1e3:g} and {second * 1e3:g} mV: overshoot {r.overshoot_v * 1e3:.4f} mV, settle "
          f"{r.settle_s * 1e6:.4f} us against {settle * 1e6:.4f} us")
    assert r.overshoot_v == pytest.approx(max(first, second), abs=1e-9)
    assert r.settle_s == pytest.approx(settle, abs=1e-9)


# Current and sag

@pytest.mark.parametrize("first, second", [(3e-3, 2e-3), (2e-3, 3e-3)], ids=["greater first", "greater second"])
def test_peak_current(first, second):
    t, i = knots([(EVENT_S, 0.0), (EVENT_S + 100e-6, first), (EVENT_S + 200e-6, 0.0),
                  (EVENT_S + 300e-6, second), (EVENT_S + 400e-6, 0.0), (END_S, 1e-5)])
    peak = startup.peak_current_a(t, i, EVENT_S, WINDOW_S)
    print(f"current peaks of {first * 1e3:g} and {second * 1e3:g} mA: {peak * 1e3:.4f} mA")
    assert peak == pytest.approx(max(first, second), abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.1, 0.06), (0.06, 0.1)], ids=["deeper first", "deeper second"])
def test_sag(first, second):
    vin = 1.8
    t, v = knots([(EVENT_S, vin), (EVENT_S + 100e-6, vin - first), (EVENT_S + 200e-6, vin + 0.05),
                  (EVENT_S + 300e-6, vin - second), (EVENT_S + 400e-6, vin)])
    sag = startup.sag_v(t, v, EVENT_S, WINDOW_S)
    print(f"dips of {first * 1e3:g} and {second * 1e3:g} mV: sag {sag * 1e3:.4f} mV")
    assert sag == pytest.approx(max(first, second), abs=1e-9)

    # A VIN that only rises has no sag
    t, v = knots([(EVENT_S, vin), (END_S, vin + 0.1)])
    assert startup.sag_v(t, v, EVENT_S, WINDOW_S) == 0.0


# Refusals

@pytest.mark.parametrize("scale, covered", [(0.5, True), (2.0, False)], ids=["inside", "past"])
def test_window_cover_just_inside_and_past(scale, covered):
    # Start late or end early by scale times the tolerance
    slack = startup.EDGE_TOLERANCE * END_S
    t, v = decay(0.05, 100e-6)
    cases = {"late start": np.concatenate([[EVENT_S + scale * slack], t[t > EVENT_S + 1e-6]]),
             "early end": np.concatenate([t[t < END_S - 1e-6], [END_S - scale * slack]])}
    for name, times in cases.items():
        values = np.interp(times, t, v)
        print(f"{name} by {scale} of the tolerance")
        if covered:
            startup.response(times, values, SETTLED_V, EVENT_S, WINDOW_S)
        else:
            with pytest.raises(ValueError, match="do not cover") as e:
                startup.response(times, values, SETTLED_V, EVENT_S, WINDOW_S)
            print(e.value)


@pytest.mark.parametrize("count, enough", [(startup.MIN_POINTS, True), (startup.MIN_POINTS - 1, False)],
                         ids=["inside", "past"])
def test_points_in_the_window_just_inside_and_past(count, enough):
    t = np.concatenate([[0.0], np.linspace(EVENT_S, END_S, count)])
    v = np.full_like(t, SETTLED_V)
    print(f"{count} points in the window")
    if enough:
        assert startup.response(t, v, SETTLED_V, EVENT_S, WINDOW_S).settle_s == 0.0
    else:
        with pytest.raises(ValueError, match="too few"):
            startup.response(t, v, SETTLED_V, EVENT_S, WINDOW_S)


@pytest.mark.parametrize("settled", [0.0, -1.0, math.nan, math.inf])
def test_settled_value_must_be_positive_and_finite(settled):
    t, v = decay(0.05, 100e-6)
    with pytest.raises(ValueError, match="not positive and finite") as e:
        startup.response(t, v, settled, EVENT_S, WINDOW_S)
    print(e.value)


def test_refusals():
    t, v = decay(0.05, 100e-6)
    cases = {
        "descending": (t[::-1], v),
        "repeated time": (np.concatenate([t[:10], t[9:]]), np.concatenate([v[:10], v[9:]])),
        "nan": (t, np.where(np.arange(len(v)) == 100, np.nan, v)),
        "inf": (np.where(np.arange(len(t)) == 100, np.inf, t), v),
        "unequal lengths": (t, v[:-1]),
        "no data": (t[:0], v[:0]),
    }
    for name, (times, values) in cases.items():
        for measure in (lambda: startup.response(times, values, SETTLED_V, EVENT_S, WINDOW_S),
                        lambda: startup.peak_current_a(times, values, EVENT_S, WINDOW_S),
                        lambda: startup.sag_v(times, values, EVENT_S, WINDOW_S)):
            with pytest.raises(ValueError) as e:
                measure()
        print(f"{name}: {e.value}")


# Reader

@pytest.fixture
def waveforms(tmp_path):
    path = tmp_path / "startup_en_light.txt"
    t, v = decay(0.05, 100e-6, step_s=1e-6)
    write_waveforms(path, t, v, 1.8 - 0.01 * (t > EVENT_S), 1e-3 * (t > EVENT_S))
    return path


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def moved(line, column):
    """A wrdata line with one nonzero time column moved by one unit in its ninth digit."""
    values = line.split()
    time = float(values[column])
    values[column] = f"{time + 10.0 ** (math.floor(math.log10(time)) - 8):.8e}"
    return " ".join(values) + "\n"


def test_reader_round_trip(waveforms):
    t, vout, vin, iin = startup.read_waveforms(waveforms)
    print(f"{len(t)} rows, VOUT {vout[0]:.4f} to {vout[-1]:.6f} V, VIN {vin[-1]:.3f} V, IIN {iin[-1] * 1e3:.3f} mA")
    assert len(t) == round(END_S / 1e-6) + 1
    assert vout[-1] == pytest.approx(SETTLED_V + 0.05 * math.exp(-WINDOW_S / 100e-6), abs=1e-8)
    assert vin[-1] == pytest.approx(1.79) and iin[-1] == pytest.approx(1e-3)


def test_reader_refusals(waveforms, tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        startup.read_waveforms(tmp_path / "startup_none.txt")

    # Refuse each kind of damage in turn
    damage = [
        ("not a number", 40, lambda line: line.replace("e", "x", 1)),
        ("columns", 41, lambda line: line.rstrip() + " 1.0\n"),
        ("not finite", 42, lambda line: " ".join(line.split()[:5]) + " nan\n"),
        ("time columns differ", 43, lambda line: moved(line, 2)),
        ("time columns differ", 44, lambda line: moved(line, 4)),
    ]
    original = waveforms.read_text()
    for reason, number, change in damage:
        waveforms.write_text(original)
        edit_line(waveforms, number, change)
        with pytest.raises(spice.SimulationError, match=reason) as e:
            startup.read_waveforms(waveforms)
        print(e.value)

    # Accept one time written two ways
    waveforms.write_text(original)
    edit_line(waveforms, 43, lambda line: " ".join(
        f"{float(x)!r}" if k == 2 else x for k, x in enumerate(line.split())) + "\n")
    startup.read_waveforms(waveforms)

    # Refuse a short file and accept one just long enough
    rows = original.splitlines(keepends=True)
    waveforms.write_text("".join(rows[:startup.MIN_POINTS - 1]))
    with pytest.raises(spice.SimulationError, match="too few") as e:
        startup.read_waveforms(waveforms)
    print(e.value)
    waveforms.write_text("".join(rows[:startup.MIN_POINTS]))
    assert len(startup.read_waveforms(waveforms)[0]) == startup.MIN_POINTS


# Post script

def tag_waveforms(overshoot_v, settle_s, peak_a, sag_v):
    """One tag's waveforms: VOUT rises by overshoot_v over 50 us and falls back over 200 us, so that it last
    enters the band settle_s after the event, while VIN dips by sag_v and IIN peaks at peak_a."""
    fall = (settle_s - 50e-6) / (1 - BAND * SETTLED_V / overshoot_v)
    t, vout = knots([(EVENT_S, SETTLED_V), (EVENT_S + 50e-6, SETTLED_V + overshoot_v),
                     (EVENT_S + 50e-6 + fall, SETTLED_V)])
    _, vin = knots([(EVENT_S, 1.5), (EVENT_S + 30e-6, 1.5 - sag_v), (EVENT_S + 200e-6, 1.5)])
    _, iin = knots([(EVENT_S, 1e-5), (EVENT_S + 10e-6, peak_a), (EVENT_S + 100e-6, 1e-5)])
    return t, vout, vin, iin


def write_run(folder, figures, skip=None):
    """Every tag's file and a run.log, from (overshoot_v, settle_s, peak_a, sag_v) a tag."""
    lines = []
    for (tag, name), values in zip(startup.files().items(), figures):
        write_waveforms(folder / name, *tag_waveforms(*values))
        if tag != skip:
            lines.append(f"settled_{tag}_v = {SETTLED_V:.6e}")
    (folder / "run.log").write_text("\n".join(["Circuit: start-up testbench"] + lines) + "\n")


def printed(capsys):
    out, err = capsys.readouterr()
    print(out.strip())
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


FIGURES = [(0.02, 100e-6, 1e-3, 0.03), (0.03, 150e-6, 2e-3, 0.05), (0.05, 120e-6, 4e-3, 0.02),
           (0.04, 300e-6, 3e-3, 0.06), (0.025, 200e-6, 1.5e-3, 0.01), (0.035, 180e-6, 2.5e-3, 0.04)]


@pytest.mark.parametrize("shift", [0, 2, 4])
def test_post_prints_the_greatest(tmp_path, monkeypatch, capsys, shift):
    # Rotate the figures over the tags so that each greatest falls on another tag
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = FIGURES[shift:] + FIGURES[:shift]
    write_run(tmp_path, figures)
    assert post.main(["startup"]) == 0
    out = printed(capsys)
    for tag, (overshoot, settle, _, _) in zip(startup.TAGS, figures):
        assert out[f"overshoot_{tag}_mv"] == pytest.approx(overshoot * 1e3, rel=1e-5)
        assert out[f"settle_{tag}_us"] == pytest.approx(settle * 1e6, rel=1e-5)
    sags = dict(zip(startup.TAGS, (f[3] for f in figures)))
    assert out["overshoot_mv"] == pytest.approx(max(f[0] for f in figures) * 1e3, rel=1e-5)
    assert out["settle_us"] == pytest.approx(max(f[1] for f in figures) * 1e6, rel=1e-5)
    assert out["iin_peak_ma"] == pytest.approx(max(f[2] for f in figures) * 1e3, rel=1e-5)
    assert out["vin_sag_mv"] == pytest.approx(sags["store_light"] * 1e3, rel=1e-5)
    assert out["vin_sag_heavy_mv"] == pytest.approx(sags["store_heavy"] * 1e3, rel=1e-5)


def test_post_needs_every_settled_value(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, FIGURES, skip="ramp_heavy")
    assert post.main(["startup"]) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert " = " not in out and "settled_ramp_heavy_v" in err


def garble(path):
    edit_line(path, 30, lambda line: line.replace("e", "x", 1))


@pytest.mark.parametrize("damage, reason", [(lambda path: path.unlink(), "cannot be read"),
                                            (garble, "not a number")], ids=["missing", "garbled"])
def test_post_refuses_a_damaged_file(tmp_path, monkeypatch, capsys, damage, reason):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, FIGURES)
    damage(tmp_path / startup.files()["store_heavy"])
    assert post.main(["startup"]) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert " = " not in out and startup.files()["store_heavy"] in err and reason in err


def test_post_refuses_an_unsettled_tag(tmp_path, monkeypatch, capsys):
    # Leave one tag 2 % high at the window's end: the others print, the greatest do not
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, FIGURES)
    name = startup.files()["ramp_light"]
    t, vout, vin, iin = startup.read_waveforms(tmp_path / name)
    write_waveforms(tmp_path / name, t, vout + 0.02 * (t > END_S - 100e-6), vin, iin)
    assert post.main(["startup"]) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    printed = [line.split(" = ")[0] for line in out.splitlines()]
    assert name in err and "not settled" in err
    assert "overshoot_ramp_light_mv" not in printed and "overshoot_mv" not in printed and "settle_us" not in printed
    assert "overshoot_en_light_mv" in printed and "settle_store_heavy_us" in printed


def test_post_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["startup"]) == 2
    print(capsys.readouterr().err.strip())


# ngspice on an RC network

def rc_deck(start_v, steps):
    """The RC network driven from start_v through (time, level) steps, each over EDGE_S. The settled value is
    an operating point at the last level, taken before the source is given its steps."""
    points = [(0.0, start_v)]
    level = start_v
    for time, new in steps:
        points += [(time, level), (time + EDGE_S, new)]
        level = new
    pwl = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)
    return ("* start-up measure test\n"
            f"vs vin_test 0 dc {level:.9g}\n"
            f"rs vin_test vout_test {R_OHM:.9g}\n"
            f"cs vout_test 0 {C_F:.9g}\n"
            f"rl vout_test 0 {LOAD_OHM:.9g}\n"
            ".control\nset num_threads=1\n"
            "op\n"
            "let settled_test_v = v(vout_test)\n"
            "print settled_test_v\n"
            f"alter vs pwl = [ {pwl} ]\n"
            f"tran {BENCH['step_s']:.6g} {END_S:.9g} 0 {BENCH['step_s']:.6g}\n"
            "wrdata startup_test.txt v(vout_test) v(vin_test) i(vs)\n"
            ".endc\n.end\n")


def dip_settle_s():
    """Settling after a drop to 0.98 V that holds for DIP_S, below the band, before the source returns to 1 V."""
    settled = DIVIDER
    low = DIVIDER * (0.98 + 0.07 * math.exp(-DIP_S / TAU_S))
    return DIP_S + TAU_S * math.log((settled - low) / (BAND * settled))


# Each case: source start, steps, overshoot (V) and settling (s) of the ideal network
CASES = {
    "decay": (1.05, [(EVENT_S, 1.0)], EXCESS_V, TAU_S * math.log(EXCESS_V / (BAND * DIVIDER))),
    "rise": (0.0, [(EVENT_S, 1.0)], 0.0, TAU_S * math.log(100)),
    "dip": (1.05, [(EVENT_S, 0.98), (EVENT_S + DIP_S, 1.0)], EXCESS_V, dip_settle_s()),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("case", CASES)
def test_rc_network(tmp_path, case):
    need("ngspice")
    start, steps, overshoot, settle = CASES[case]
    settled = spice.run(rc_deck(start, steps), tmp_path, ("settled_test_v",))["settled_test_v"]
    t, vout, vin, iin = startup.read_waveforms(tmp_path / "startup_test.txt")
    r = startup.response(t, vout, settled, EVENT_S, WINDOW_S)
    print(f"{case}: {len(t)} points, settled {settled:.6f} V, overshoot {r.overshoot_v * 1e3:.5f} mV against "
          f"{overshoot * 1e3:.5f} mV, settle {r.settle_s * 1e6:.4f} us against {settle * 1e6:.4f} us "
          f"(tau {TAU_S * 1e6:g} us)")
    assert settled == pytest.approx(DIVIDER, abs=1e-9)

    # Hold settling to 20 ns, a fiftieth of the largest time step
    assert r.settle_s == pytest.approx(settle, abs=20e-9)
    if overshoot:
        assert r.overshoot_v == pytest.approx(overshoot, abs=1e-6)
    else:
        assert r.overshoot_v == 0.0

    # Check the source's sag and current, where i(vs) is positive while VOUT drives current back into it
    sag = startup.sag_v(t, vin, EVENT_S, WINDOW_S)
    peak = startup.peak_current_a(t, iin, EVENT_S, WINDOW_S)
    print(f"{case}: source sag {sag * 1e3:.4f} mV, peak i(vs) {peak * 1e6:.4f} uA")
    if case == "decay":
        assert sag == pytest.approx(0.05, abs=1e-8)
        assert peak == pytest.approx((DIVIDER + EXCESS_V - 1.0) / R_OHM, rel=1e-4)
