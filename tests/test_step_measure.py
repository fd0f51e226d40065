"""Dropout and load step measure tests."""

import math

import numpy as np
import pytest

from arimul import render, spice
from conftest import need

DROPOUT = render.BENCHES["dropout.sp.j2"]
STEP = render.BENCHES["load_step.sp.j2"]
DROPOUT_PRINTS = ("vout_top_v", "dropout_mv", "ng_dropout_mv")
STEP_PRINTS = ("undershoot_mv", "overshoot_mv", "settle_us")
VIN_TOP = 1.8
# Sweep the ideal regulator at 2 mV, finer than the testbench, because its sharp corner lies within one
# testbench step of the 1 % crossing
DROPOUT_SWEEP = f"{DROPOUT['start_v']:g} {VIN_TOP:g} 0.002"
LIGHT_A, HEAVY_A = 10e-6, 5e-3


def dropout_deck(vdrop, vout_v=1.0, line_slope=0.01, sag="0"):
    """An ideal regulator as subcircuit xheavy: VOUT = min(VIN - vdrop, vout_v + line_slope (VIN - 1.5)) - sag,
    with the inner node ng at VIN / 2 - 0.1 V."""
    text = ("* dropout measure test\n"
            f"vin vin 0 {VIN_TOP}\n"
            "xheavy vin vout_heavy regulator\n"
            "rl vout_heavy 0 1k\n"
            ".subckt regulator vin vout\n"
            "bng ng 0 v = 0.5 * v(vin) - 0.1\n"
            "rng ng 0 1meg\n"
            f"bout vout 0 v = min(v(vin) - {vdrop}, {vout_v} + {line_slope} * (v(vin) - 1.5)) - {sag}\n"
            ".ends\n"
            ".control\nset num_threads=1\n"
            f"dc vin {DROPOUT_SWEEP}\n"
            "let last = length(v(vout_heavy)) - 1\n"
            "let vout_top_v = v(vout_heavy)[last]\n"
            "{% include 'dropout_measure.j2' %}\n"
            ".endc\n.end\n")
    return render.environment().from_string(text).render(bench=DROPOUT)


@pytest.mark.ngspice
@pytest.mark.parametrize("vdrop", [0.15, 0.32])
def test_dropout_of_an_ideal_regulator(tmp_path, vdrop):
    need("ngspice")
    v = spice.run(dropout_deck(vdrop), tmp_path, DROPOUT_PRINTS)

    # Find VIN where VOUT is one drop fraction below its top value
    vout_top = 1.0 + 0.01 * (VIN_TOP - 1.5)
    vout_drop = vout_top * (1 - DROPOUT["drop_fraction"])
    vin_drop = vout_drop + vdrop
    print(f"Vdrop {vdrop * 1e3:g} mV: dropout {v['dropout_mv']:.3f} mV, ng {v['ng_dropout_mv']:.3f} mV "
          f"against {(0.5 * vin_drop - 0.1) * 1e3:.3f} mV, VOUT top {v['vout_top_v']:.5f} V")
    assert v["vout_top_v"] == pytest.approx(vout_top, abs=1e-6)

    # Hold to 1 mV, which is half the sweep step and well under the 10 mV that VIN - VOUT(top) would give
    assert v["dropout_mv"] == pytest.approx(vdrop * 1e3, abs=1.0)
    assert v["ng_dropout_mv"] == pytest.approx((0.5 * vin_drop - 0.1) * 1e3, abs=1.0)


@pytest.mark.ngspice
def test_dropout_beyond_the_sweep_is_refused(tmp_path):
    need("ngspice")
    # VOUT stays within 1 % of its top value down to the lowest VIN, so no dropout is found
    with pytest.raises(spice.SimulationError) as e:
        spice.run(dropout_deck(0.0, vout_v=0.9, line_slope=0.0), tmp_path, DROPOUT_PRINTS)
    print(str(e.value)[:200])
    assert "dropout_mv =" not in (tmp_path / "deck.out").read_text()


@pytest.mark.ngspice
def test_dropout_is_the_highest_crossing(tmp_path):
    need("ngspice")
    # Sag 30 mV at VIN 1.4 V, tapering to nothing 0.1 V either side, so VOUT crosses the 1 % line twice
    v = spice.run(dropout_deck(0.0, vout_v=0.9, line_slope=0.0, sag="0.03 * max(0, 1 - abs(v(vin) - 1.4) / 0.1)"),
                  tmp_path, DROPOUT_PRINTS)

    # Find both crossings by hand
    vout_drop = 0.9 * (1 - DROPOUT["drop_fraction"])
    half_width = 0.1 * (1 - 0.9 * DROPOUT["drop_fraction"] / 0.03)
    low_mv, high_mv = ((1.4 + side * half_width - vout_drop) * 1e3 for side in (-1, 1))
    print(f"dropout {v['dropout_mv']:.3f} mV against {high_mv:.3f} mV at the upper crossing "
          f"({low_mv:.3f} mV at the lower), ng {v['ng_dropout_mv']:.3f} mV")
    assert high_mv - low_mv > 100
    assert v["dropout_mv"] == pytest.approx(high_mv, abs=1.0)
    assert v["ng_dropout_mv"] == pytest.approx((0.5 * (1.4 + half_width) - 0.1) * 1e3, abs=1.0)


def step_deck(r, c, inductance=0.0):
    """A 1 V source through r and an inductance into c, loaded by the bench's current step from 10 uA to
    5 mA and back."""
    up, down, edge = STEP["up_s"], STEP["down_s"], STEP["edge_s"]
    points = [(0, LIGHT_A), (up, LIGHT_A), (up + edge, HEAVY_A), (down, HEAVY_A), (down + edge, LIGHT_A)]
    pwl = " ".join(f"{t:.6g} {i:.6g}" for t, i in points)
    series = f"ls src mid {inductance:.6g}\n" if inductance else "vshort src mid 0\n"
    text = ("* load step measure test\n"
            "vs src 0 1\n"
            + series +
            f"rs mid vout_step {r:.6g}\n"
            f"cl vout_step 0 {c:.6g}\n"
            f"il vout_step 0 pwl({pwl})\n"
            ".control\nset num_threads=1\n"
            f"tran {STEP['step_s']:.6g} {STEP['stop_s']:.6g} 0 {STEP['step_s']:.6g}\n"
            "{% include 'step_measure.j2' %}\n"
            ".endc\n.end\n")
    return render.environment().from_string(text).render(bench=STEP)


def slewed_deck(rise_s, fall_s, c):
    """A capacitor c on VOUT, loaded by the bench's current step and fed by a current that follows the load up
    in rise_s and down in fall_s, each ramp starting with the load's edge. A 1 Gohm resistor to 1 V sets the
    operating point."""
    up, down, edge = STEP["up_s"], STEP["down_s"], STEP["edge_s"]
    load = [(0, LIGHT_A), (up, LIGHT_A), (up + edge, HEAVY_A), (down, HEAVY_A), (down + edge, LIGHT_A)]
    feed = [(0, LIGHT_A), (up, LIGHT_A), (up + rise_s, HEAVY_A), (down, HEAVY_A), (down + fall_s, LIGHT_A)]
    text = ("* slewed load step measure test\n"
            "vs src 0 1\n"
            "rs src vout_step 1g\n"
            f"cl vout_step 0 {c:.6g}\n"
            f"il vout_step 0 pwl({' '.join(f'{t:.6g} {i:.6g}' for t, i in load)})\n"
            f"ifeed 0 vout_step pwl({' '.join(f'{t:.6g} {i:.6g}' for t, i in feed)})\n"
            ".control\nset num_threads=1\n"
            f"tran {STEP['step_s']:.6g} {STEP['stop_s']:.6g} 0 {STEP['step_s']:.6g}\n"
            "{% include 'step_measure.j2' %}\n"
            ".endc\n.end\n")
    return render.environment().from_string(text).render(bench=STEP)


def rc_settle_time(r, c):
    """Time from the start of the load ramp until an RC output enters the band about its final value."""
    tau, edge = r * c, STEP["edge_s"]
    swing = r * (HEAVY_A - LIGHT_A)
    ramp_excess = tau / edge * (math.exp(edge / tau) - 1)
    return tau * math.log(swing * ramp_excess / STEP["settle_band_v"])


def rlc_response(r, c, inductance, t):
    """VOUT less its light-load value at times t after the rising edge, from the ramp response of
    Z = (R + sL) / (LC s^2 + RC s + 1) in partial fractions."""
    poles = np.roots([inductance * c, r * c, 1.0])

    def ramp(x):
        residues = sum((r + p * inductance) / (inductance * c * (p - q) * p * p) * np.exp(p * x)
                       for p, q in (poles, poles[::-1]))
        return r * x + inductance - r * r * c + residues.real

    edge, slope = STEP["edge_s"], (HEAVY_A - LIGHT_A) / STEP["edge_s"]
    t = np.asarray(t, dtype=float)
    return -slope * (ramp(t) - np.where(t > edge, ramp(np.maximum(t - edge, 0.0)), 0.0))


@pytest.mark.ngspice
def test_step_of_an_rc_output(tmp_path):
    need("ngspice")
    r, c = 10.0, 2e-6
    v = spice.run(step_deck(r, c), tmp_path, STEP_PRINTS)
    swing_mv = r * (HEAVY_A - LIGHT_A) * 1e3
    settle_us = rc_settle_time(r, c) * 1e6
    print(f"undershoot {v['undershoot_mv']:.3f} mV, overshoot {v['overshoot_mv']:.3f} mV against {swing_mv:.3f} mV; "
          f"settling {v['settle_us']:.3f} us against {settle_us:.3f} us "
          f"(RC ln(dV/band) {r * c * math.log(swing_mv / 1e3 / STEP['settle_band_v']) * 1e6:.3f} us)")
    assert v["undershoot_mv"] == pytest.approx(swing_mv, rel=0.02)
    assert v["overshoot_mv"] == pytest.approx(swing_mv, rel=0.02)
    assert v["settle_us"] == pytest.approx(settle_us, rel=0.02)


@pytest.mark.ngspice
def test_step_with_a_slow_rise_and_a_fast_fall(tmp_path):
    need("ngspice")
    rise, fall, c = 20e-6, 5e-6, 1e-6
    v = spice.run(slewed_deck(rise, fall, c), tmp_path, STEP_PRINTS)

    # Take the charge between the two ramps of each edge
    swing = HEAVY_A - LIGHT_A
    undershoot_mv, overshoot_mv = (swing * (ramp - STEP["edge_s"]) / 2 / c * 1e3 for ramp in (rise, fall))
    print(f"undershoot {v['undershoot_mv']:.3f} mV against {undershoot_mv:.3f} mV, overshoot {v['overshoot_mv']:.3f} mV "
          f"against {overshoot_mv:.3f} mV")
    assert undershoot_mv > 4 * overshoot_mv
    assert v["undershoot_mv"] == pytest.approx(undershoot_mv, rel=0.01)
    assert v["overshoot_mv"] == pytest.approx(overshoot_mv, rel=0.01)


@pytest.mark.ngspice
def test_step_inside_the_band_settles_at_once(tmp_path):
    need("ngspice")
    r, c = 1.0, 20e-6
    v = spice.run(step_deck(r, c), tmp_path, STEP_PRINTS)
    swing_mv = r * (HEAVY_A - LIGHT_A) * 1e3
    print(f"undershoot {v['undershoot_mv']:.3f} mV against {swing_mv:.3f} mV, settling {v['settle_us']:g} us")
    assert swing_mv < STEP["settle_band_v"] * 1e3
    assert v["undershoot_mv"] == pytest.approx(swing_mv, rel=0.02)
    assert v["overshoot_mv"] == pytest.approx(swing_mv, rel=0.02)
    assert v["settle_us"] == 0


@pytest.mark.ngspice
def test_ringing_step_settles_at_its_last_exit(tmp_path):
    need("ngspice")
    # Ring at 50 kHz with Q = 5 and 5 ohm characteristic impedance, so VOUT leaves the band many times
    w0 = 2 * math.pi * 50e3
    inductance, c, r = 5 / w0, 1 / (5 * w0), 1.0
    v = spice.run(step_deck(r, c, inductance), tmp_path, STEP_PRINTS)

    # Time the analytic response on a 1 ns grid over the window
    window = STEP["down_s"] - STEP["up_s"]
    t = np.linspace(0, window, int(round(window / 1e-9)) + 1)
    response = rlc_response(r, c, inductance, t)
    outside = np.abs(response - response[-1]) > STEP["settle_band_v"]
    exits = np.count_nonzero(outside[1:] != outside[:-1])
    settle_us = t[np.nonzero(outside)[0][-1]] * 1e6
    undershoot_mv = -response.min() * 1e3
    print(f"undershoot {v['undershoot_mv']:.3f} mV against {undershoot_mv:.3f} mV; settling {v['settle_us']:.3f} us "
          f"against {settle_us:.3f} us over {exits} band crossings")
    assert exits > 4
    assert v["undershoot_mv"] == pytest.approx(undershoot_mv, rel=0.02)
    assert v["overshoot_mv"] == pytest.approx(undershoot_mv, rel=0.02)
    assert v["settle_us"] == pytest.approx(settle_us, abs=0.2)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="the band is centred on VOUT at the falling edge, not on its final value, "
                                       "so a step still settling at that edge is timed early")
def test_slow_step_is_timed_against_its_final_value(tmp_path):
    need("ngspice")
    # Settle in about 160 us of the 200 us window, 7 mV short of the final value at the falling edge
    r, c = 10.0, 10e-6
    v = spice.run(step_deck(r, c), tmp_path, STEP_PRINTS)
    settle_us = rc_settle_time(r, c) * 1e6
    print(f"settling {v['settle_us']:.3f} us against {settle_us:.3f} us")
    assert v["settle_us"] == pytest.approx(settle_us, rel=0.02)
