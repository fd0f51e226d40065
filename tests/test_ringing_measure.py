"""Ringing measure tests."""

import cmath
import math

import numpy as np
import pytest

from arimul import post, render, ringing, spice
from arimul import sizing as sizingmod
from arimul import spec as specmod
from conftest import need

OFFSET_V = 1.0
STEP_V = 1e-3
F0 = 100e3
PERIODS = 20
WINDOW_S = PERIODS / F0
# Cap the step at a hundredth of the ringing period. The timestep control reads a 1 mV deviation on 1 V as
# noise and takes steps of several microseconds without it.
MAX_STEP_S = 1 / (100 * F0)
EDGE_S = 10e-9


def overshoot(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0


def zeta_for(ratio):
    return -math.log(ratio) / math.hypot(math.pi, math.log(ratio))


def second_order(zeta, shape, sign=1.0, periods=PERIODS, points_per_period=1000):
    """Time and VOUT of a second-order response about OFFSET_V. A "step" starts one STEP_V below its final
    value, a "load" response starts at it and leaves it like a current step into the output."""
    wn = 2 * math.pi * F0
    t = np.linspace(0, periods / F0, periods * points_per_period + 1)
    if zeta < 1:
        sigma, wd = zeta * wn, wn * math.sqrt(1 - zeta ** 2)
        envelope = np.exp(-sigma * t)
        step = envelope * (np.cos(wd * t) + sigma / wd * np.sin(wd * t))
        load = envelope * np.sin(wd * t)
    else:
        fast, slow = wn * (zeta + math.sqrt(zeta ** 2 - 1)), wn * (zeta - math.sqrt(zeta ** 2 - 1))
        step = (fast * np.exp(-slow * t) - slow * np.exp(-fast * t)) / (fast - slow)
        load = np.exp(-slow * t) - np.exp(-fast * t)
    deviation = -step if shape == "step" else -load
    return t, OFFSET_V + sign * STEP_V * deviation


def write_waveform(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="%.8e")


# Synthetic waveforms

@pytest.mark.parametrize("zeta", [0.2, 0.42, 0.7])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["negative", "positive"])
@pytest.mark.parametrize("shape", ["step", "load"])
def test_second_order_ratio(zeta, sign, shape):
    t, v = second_order(zeta, shape, sign)
    m = ringing.ringing_ratio(t, v)
    print(f"{shape} zeta {zeta}: ratio {m.ratio:.5f} against {overshoot(zeta):.5f}, first {m.first_v * 1e3:+.4f} mV "
          f"at {m.first_s * 1e6:.3f} us, second {m.second_v * 1e3:+.4f} mV at {m.second_s * 1e6:.3f} us")
    assert m.ratio == pytest.approx(overshoot(zeta), rel=1e-3)

    # A voltage step's first extremum is its overshoot past the settled value, a load step's its dip
    first_sign = sign if shape == "step" else -sign
    assert math.copysign(1, m.first_v) == first_sign
    assert math.copysign(1, m.second_v) == -first_sign
    assert m.second_s > m.first_s
    assert m.settled_v == pytest.approx(OFFSET_V, abs=1e-12)


@pytest.mark.parametrize("zeta", [0.2, 0.42])
def test_load_step_whose_settled_value_moves_more_than_it_dips(zeta):
    # Start 2 mV above the settled value, then dip below it and ring, as an LDO does after a load step
    wn = 2 * math.pi * F0
    sigma, wd = zeta * wn, wn * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 20 / F0, 20 * 400 + 1)
    envelope = np.exp(-sigma * t)
    shift = envelope * (np.cos(wd * t) + sigma / wd * np.sin(wd * t))
    v = OFFSET_V + STEP_V * (2 * shift - 3 * envelope * np.sin(wd * t))
    m = ringing.ringing_ratio(t, v)
    print(f"zeta {zeta}: ratio {m.ratio:.5f} against {overshoot(zeta):.5f}, first {m.first_v * 1e3:+.4f} mV at "
          f"{m.first_s * 1e6:.3f} us")
    assert m.first_s > 0 and m.first_v < 0
    assert m.ratio == pytest.approx(overshoot(zeta), rel=1e-2)


@pytest.mark.parametrize("shape", ["step", "load"])
def test_overdamped_response_reads_zero(shape):
    t, v = second_order(1.5, shape)
    m = ringing.ringing_ratio(t, v)
    print(f"{shape} zeta 1.5: ratio {m.ratio}, first {m.first_v * 1e3:+.4f} mV")
    assert m.ratio == 0
    assert m.second_s is None and m.second_v is None


@pytest.mark.parametrize("scale, counted", [(1.05, True), (0.95, False)], ids=["above", "below"])
def test_floor(scale, counted):
    expected = scale * ringing.FLOOR
    t, v = second_order(zeta_for(expected), "load", points_per_period=4000)
    m = ringing.ringing_ratio(t, v)
    print(f"second extremum at {expected:.4f} of the first, floor {ringing.FLOOR}: ratio {m.ratio:.5f}")
    if counted:
        assert m.ratio == pytest.approx(expected, rel=1e-3)
        assert m.second_s is not None
    else:
        assert m.ratio == 0
        assert m.second_s is None


def test_wiggles_at_the_settled_value_read_zero():
    t, v = second_order(1.5, "load")
    v = v + 1e-3 * STEP_V * np.sin(2 * math.pi * 10 * F0 * t) * (t > t[-1] / 2)
    m = ringing.ringing_ratio(t, v)
    print(f"overdamped with 1 uV wiggles: ratio {m.ratio}")
    assert m.ratio == 0


def drifting(zeta, drift):
    """A load response whose settled value drifts by drift times the step over the window."""
    t, v = second_order(zeta, "load")
    return t, v + drift * STEP_V * t / t[-1]


def rising_tail(zeta):
    """A load response that rises by the whole step over the last third of the window."""
    t, v = second_order(zeta, "load")
    return t, v + STEP_V * np.clip(3 * t / t[-1] - 2, 0, 1) ** 2


@pytest.mark.parametrize("case, zeta, make", [("drift of 20 % of the step", 0.3, lambda: drifting(0.3, 0.2)),
                                              ("rising tail", 0.42, lambda: rising_tail(0.42))],
                         ids=["drift", "rising_tail"])
def test_unsettled_window_is_refused(monkeypatch, case, zeta, make):
    t, v = make()

    # Show what the last sample as the settled value would read
    with monkeypatch.context() as m:
        m.setattr(ringing, "SETTLE", math.inf)
        blind = ringing.ringing_ratio(t, v).ratio
    print(f"zeta {zeta} with a {case}: {blind:.3f} without the settling check, true {overshoot(zeta):.3f}")
    assert abs(blind - overshoot(zeta)) > 0.1

    with pytest.raises(ValueError, match="not settled") as e:
        ringing.ringing_ratio(t, v)
    print(e.value)


@pytest.mark.parametrize("scale, settled", [(0.9, True), (1.1, False)], ids=["inside", "past"])
def test_settling_just_inside_and_past(scale, settled):
    # A linear drift moves the last quarter by a quarter of itself, and the first extremum by nearly all
    m = ringing.ringing_ratio(*second_order(0.42, "load"))
    first = abs(m.first_v)
    reach_back = (1 - m.first_s / WINDOW_S) / ringing.TAIL
    drift = scale * ringing.SETTLE * first / (ringing.TAIL * reach_back) / STEP_V
    t, v = drifting(0.42, drift)
    print(f"drift {drift * STEP_V * ringing.TAIL * 1e6:.3f} uV over the last quarter, first extremum "
          f"{first * 1e6:.1f} uV, {scale} of the {ringing.SETTLE} allowed")
    if settled:
        assert ringing.ringing_ratio(t, v).ratio == pytest.approx(overshoot(0.42), abs=0.03)
    else:
        with pytest.raises(ValueError, match="not settled"):
            ringing.ringing_ratio(t, v)


@pytest.mark.parametrize("wiggle", [0.0, 1e-4], ids=["monotone", "wiggle past the end"])
def test_monotone_response_is_held_to_its_travel(wiggle):
    # A load step at light load settles at a new level without passing it, but for rounding
    t, v = second_order(1.5, "step")
    v = v + wiggle * STEP_V * np.sin(2 * math.pi * F0 * t) * (t > t[-1] / 2)
    assert ringing.ringing_ratio(t, v).ratio == 0
    with pytest.raises(ValueError, match="not settled"):
        ringing.ringing_ratio(t[: len(t) // 40], v[: len(v) // 40])
    print(f"an overdamped step with a wiggle of {wiggle} of the step passes its whole window and fails its "
          "first half period")


@pytest.mark.parametrize("scale, counted", [(1.05, True), (0.95, False)], ids=["above", "below"])
def test_excursion_floor_of_the_travel(scale, counted):
    # Drop by the shift plus the excursion, swing back half the excursion past the new level, then hold it
    shift = 1e-3
    excursion = scale * ringing.FLOOR * shift / (1 - scale * ringing.FLOOR)
    times = np.array([0, 10e-6, 20e-6, 30e-6, 200e-6])
    levels = OFFSET_V - shift - np.array([-shift, excursion, -0.5 * excursion, 0, 0])
    t = np.linspace(0, 200e-6, 20001)
    m = ringing.ringing_ratio(t, np.interp(t, times, levels))
    print(f"excursion {excursion * 1e6:.2f} uV past a shift of {shift * 1e3:g} mV, {scale} of the floor of the "
          f"travel: ratio {m.ratio:.3f}")
    assert m.ratio == (pytest.approx(0.5, rel=1e-3) if counted else 0)


@pytest.mark.parametrize("scale, flat", [(1.05, False), (0.95, True)], ids=["above", "below"])
def test_resolution_just_above_and_below(scale, flat):
    t, v = second_order(0.42, "load")
    shape = (v - OFFSET_V) / np.max(np.abs(v - v[0]))
    v = OFFSET_V + scale * ringing.RESOLUTION * OFFSET_V * shape
    print(f"travel of {scale} times the resolution on {OFFSET_V:g} V")
    if flat:
        with pytest.raises(ValueError, match="flat"):
            ringing.ringing_ratio(t, v)
    else:
        assert ringing.ringing_ratio(t, v).ratio == pytest.approx(overshoot(0.42), rel=0.05)


@pytest.mark.parametrize("scale, late", [(0.95, False), (1.05, True)], ids=["inside", "past"])
def test_start_tolerance_just_inside_and_past(scale, late):
    t, v = second_order(0.42, "load")
    t = t + scale * ringing.START_TOLERANCE * (t[-1] - t[0])
    print(f"window starting {t[0] * 1e15:.3f} fs after the step, {scale} of the tolerance")
    if late:
        with pytest.raises(ValueError, match="not at the step"):
            ringing.ringing_ratio(t, v)
    else:
        assert ringing.ringing_ratio(t, v).ratio == pytest.approx(overshoot(0.42), rel=1e-3)


def test_refusals():
    t, v = second_order(0.42, "load")
    cases = {
        "flat": (t, np.full_like(t, OFFSET_V)),
        "descending": (t[::-1], v),
        "repeated time": (np.concatenate([t[:10], t[9:]]), np.concatenate([v[:10], v[9:]])),
        "late start": (t + 1e-6, v),
        "too few": (t[:4], v[:4]),
        "nan": (t, np.where(np.arange(len(v)) == 100, np.nan, v)),
        "inf": (np.where(np.arange(len(t)) == 100, np.inf, t), v),
        "unequal lengths": (t, v[:-1]),
    }
    for name, (times, values) in cases.items():
        with pytest.raises(ValueError) as e:
            ringing.ringing_ratio(times, values)
        print(f"{name}: {e.value}")


# Limit

def test_limit_at_45_deg():
    zeta = ringing.damping_for_margin(45)
    limit = ringing.limit_for_margin(45)
    print(f"45 deg: zeta {zeta:.5f}, ratio {limit:.5f}")
    assert zeta == pytest.approx(0.420, abs=5e-4)
    assert limit == pytest.approx(0.233, abs=1e-3)
    assert ringing.margin_deg(zeta) == pytest.approx(45, abs=1e-9)


def margin_of(gain):
    """Phase margin of T = gain / (s (s + 1)), found on T(jw) itself."""
    low, high = 1e-6, 1e6
    for _ in range(200):
        w = math.sqrt(low * high)
        if abs(gain / (1j * w * (1j * w + 1))) > 1:
            low = w
        else:
            high = w
    return 180 + math.degrees(cmath.phase(gain / (1j * w * (1j * w + 1))))


def test_limit_against_a_simulated_loop():
    # Find the loop gain that gives 45 deg
    low, high = 1e-3, 1e3
    for _ in range(200):
        gain = math.sqrt(low * high)
        if margin_of(gain) > 45:
            low = gain
        else:
            high = gain

    # Step the closed loop y'' + y' + gain y = gain by RK4
    dt, steps = 1e-3, 40000

    def slope(state):
        return np.array([state[1], gain * (1 - state[0]) - state[1]])

    state = np.zeros(2)
    output = [0.0]
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        output.append(state[0])
    m = ringing.ringing_ratio(np.arange(steps + 1) * dt, np.array(output))
    print(f"gain {gain:.5f} for {margin_of(gain):.4f} deg: simulated ratio {m.ratio:.5f}, "
          f"limit {ringing.limit_for_margin(45):.5f}")
    assert m.ratio == pytest.approx(ringing.limit_for_margin(45), rel=1e-3)


def test_limit_falls_with_margin():
    limits = [ringing.limit_for_margin(pm) for pm in (30, 45, 60, 75, 80)]
    print("limits at 30, 45, 60, 75, 80 deg: " + ", ".join(f"{x:.4f}" for x in limits))
    assert limits == sorted(limits, reverse=True)
    assert limits[-1] == 0
    for pm in (0, 90, -5, 120):
        with pytest.raises(ValueError):
            ringing.limit_for_margin(pm)


# Reader

@pytest.fixture
def waveform(tmp_path):
    path = tmp_path / "ringing_light.txt"
    write_waveform(path, *second_order(0.42, "load", points_per_period=50))
    return path


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def test_reader_round_trip(waveform):
    t, v = ringing.read_waveform(waveform)
    m = ringing.ringing_ratio(t, v)
    print(f"{len(t)} rows: ratio {m.ratio:.4f}")
    assert len(t) == PERIODS * 50 + 1
    assert m.ratio == pytest.approx(overshoot(0.42), rel=0.01)


def test_reader_refusals(waveform, tmp_path):
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        ringing.read_waveform(tmp_path / "ringing_none.txt")

    # Refuse each kind of damage in turn
    damage = {
        "not a number": (40, lambda line: line.replace("e", "x", 1)),
        "columns": (41, lambda line: line.rstrip() + " 1.0\n"),
        "not finite": (42, lambda line: line.split()[0] + " nan\n"),
    }
    original = waveform.read_text()
    for reason, (number, change) in damage.items():
        waveform.write_text(original)
        edit_line(waveform, number, change)
        with pytest.raises(spice.SimulationError, match=reason) as e:
            ringing.read_waveform(waveform)
        print(e.value)

    # Refuse a named header and a short file
    waveform.write_text(" time v(vout_light)\n" + original)
    with pytest.raises(spice.SimulationError, match="not a number"):
        ringing.read_waveform(waveform)
    waveform.write_text("".join(original.splitlines(keepends=True)[:4]))
    with pytest.raises(spice.SimulationError, match="too few"):
        ringing.read_waveform(waveform)


# Post script

@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    # Hold the testbench to one load of least damping, whatever the committed sizing has
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(render, "damp_loads", lambda spec, sizing: [1e-4])
    return tmp_path


def test_post_needs_a_file_for_every_damped_load(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loads = render.damp_loads(specmod.load("specs/ldo.yaml"), sizingmod.load("designs/ldo.sizing.yaml"))
    names = ringing.files(len(loads))
    print(f"committed sizing: {len(loads)} loads of least damping, files {', '.join(names.values())}")
    assert len(names) == len(loads) + 2 and len(loads) >= 1
    for name in names.values():
        write_waveform(tmp_path / name, *second_order(0.42, "load"))
    assert post.main(["ringing"]) == 0
    capsys.readouterr()

    # Remove the last damped load's file
    last = list(names.values())[-2]
    (tmp_path / last).unlink()
    assert post.main(["ringing"]) == 1
    assert last in capsys.readouterr().err


def write_tags(folder, ratios):
    for (tag, name), ratio in zip(ringing.files().items(), ratios):
        write_waveform(folder / name, *second_order(zeta_for(ratio), "load"))


def printed(capsys):
    out, err = capsys.readouterr()
    print(out.strip())
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("ratios", [(0.1, 0.2, 0.3), (0.3, 0.2, 0.1), (0.1, 0.3, 0.2)])
def test_post_prints_the_greatest(run_dir, capsys, ratios):
    write_tags(run_dir, ratios)
    assert post.main(["ringing"]) == 0
    figures = printed(capsys)
    for tag, ratio in zip(ringing.files(), ratios):
        assert figures[f"ringing_{tag}"] == pytest.approx(ratio, rel=1e-3)
        assert figures[f"ringing_{tag}_first_mv"] < 0
        assert figures[f"ringing_{tag}_second_us"] > 0
    assert figures["ringing_max"] == pytest.approx(max(ratios), rel=1e-3)


def test_post_leaves_out_a_missing_second(run_dir, capsys):
    write_tags(run_dir, (0.1, 0.2, 0.3))
    write_waveform(run_dir / ringing.files()["damp"], *second_order(1.5, "load"))
    assert post.main(["ringing"]) == 0
    figures = printed(capsys)
    assert figures["ringing_damp"] == 0
    assert "ringing_damp_second_us" not in figures
    assert figures["ringing_max"] == pytest.approx(0.3, rel=1e-3)


def flatten(path):
    t, v = ringing.read_waveform(path)
    write_waveform(path, t, np.full_like(v, OFFSET_V))


def reverse(path):
    t, v = ringing.read_waveform(path)
    write_waveform(path, t[::-1], v)


def garble(path):
    edit_line(path, 30, lambda line: line.replace("e", "x", 1))


@pytest.mark.parametrize("damage, reason", [(lambda path: path.unlink(), "cannot be read"),
                                            (garble, "not a number"), (flatten, "flat"),
                                            (reverse, "do not ascend")],
                         ids=["missing", "garbled", "flat", "descending"])
def test_post_refuses_damage(run_dir, capsys, damage, reason):
    write_tags(run_dir, (0.1, 0.2, 0.3))
    damage(run_dir / ringing.files()["heavy"])
    assert post.main(["ringing"]) == 1
    out, err = capsys.readouterr()
    print(err.strip())
    assert " = " not in out
    assert ringing.files()["heavy"] in err and reason in err


def test_post_without_its_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ringing"]) == 2
    print(capsys.readouterr().err.strip())


# ngspice on ideal networks

def run_waveform(folder, body):
    deck = (body + ".control\nset num_threads=1\n"
            f"tran {MAX_STEP_S:.6g} {WINDOW_S:.6g} 0 {MAX_STEP_S:.6g}\n"
            "wrdata ringing_test.txt v(vout_test)\n"
            ".endc\n.end\n")
    spice.run(deck, folder, ())
    return ringing.read_waveform(folder / "ringing_test.txt")


def series_rlc(zeta):
    """A 1 mV step on 1 V into a series R-L-C at F0, VOUT across C."""
    inductance = 100e-6
    c = 1 / ((2 * math.pi * F0) ** 2 * inductance)
    r = 2 * zeta * math.sqrt(inductance / c)
    return ("* series RLC ringing test\n"
            f"vs src 0 pwl(0 {OFFSET_V:g} {EDGE_S:.6g} {OFFSET_V + STEP_V:.6g})\n"
            f"rs src mid {r:.9g}\n"
            f"ls mid vout_test {inductance:.9g}\n"
            f"cs vout_test 0 {c:.9g}\n")


def two_pole_loop(zeta):
    """An integrator and a pass transconductance regulating 1 V on 1 uF, T = wn^2 / (s (s + 2 zeta wn)) with
    wn at F0, loaded by a 1 mA step. Every state here carries the 1 V offset, as in the LDO."""
    wn, gm1, cx, cl = 2 * math.pi * F0, 1e-3, 1e-9, 1e-6
    gm2 = wn ** 2 * cx * cl / gm1
    rl = 1 / (2 * zeta * wn * cl)
    return ("* two-pole loop ringing test\n"
            f"vref ref 0 {OFFSET_V:g}\n"
            f"g1 0 x ref vout_test {gm1:.9g}\n"
            f"cx x 0 {cx:.9g}\n"
            "rx x 0 1e9\n"
            f"g2 0 vout_test x 0 {gm2:.9g}\n"
            f"cl vout_test 0 {cl:.9g}\n"
            f"rl vout_test 0 {rl:.9g}\n"
            f"il vout_test 0 pwl(0 0 {EDGE_S:.6g} 1m)\n")


@pytest.mark.ngspice
@pytest.mark.parametrize("network", [series_rlc, two_pole_loop])
@pytest.mark.parametrize("zeta", [0.42, 0.2, 1.5])
def test_ideal_network(tmp_path, network, zeta):
    need("ngspice")
    t, v = run_waveform(tmp_path, network(zeta))
    m = ringing.ringing_ratio(t, v)
    print(f"{network.__name__} zeta {zeta}: {len(t)} points, ratio {m.ratio:.4f} against {overshoot(zeta):.4f}, "
          f"first {m.first_v * 1e3:+.4f} mV at {m.first_s * 1e6:.2f} us, settled {m.settled_v:.6f} V")
    if network is two_pole_loop:
        assert abs(m.first_v) > 0.3 * STEP_V
    if zeta < 1:
        assert m.ratio == pytest.approx(overshoot(zeta), rel=0.02)
    else:
        assert m.ratio == 0
