"""Tests of the capacitor-multiplier LDO model."""

import math
from dataclasses import replace

import numpy as np
import pytest

from arimul import model

KX, CC, GM = 4.0, 1e-12, 10e-6          # hand case: fp = gM / (2 pi Cc) = 1.59155 MHz
FP = GM / (2 * math.pi * CC)


def test_low_frequency_is_one_plus_kx_times_cc():
    print("eq. (2): Ceq = (1 + Kx) Cc at low frequency")
    assert model.ceq(KX, CC, GM, 1.0) == pytest.approx(5e-12, rel=1e-9)


def test_at_the_pole_it_is_half_with_minus_45_degrees():
    print("eq. (2): half of (1 + Kx) Cc at -45 deg at the pole")
    # (1 + Kx) Cc / (1 + j) = 2.5 pF - j 2.5 pF
    c = model.ceq(KX, CC, GM, FP)
    assert c.real == pytest.approx(2.5e-12, rel=1e-9) and c.imag == pytest.approx(-2.5e-12, rel=1e-9)


def test_effective_at_a_tenth_of_the_pole():
    print("eq. (2): effective Ceq at fp/10")
    # (1 + Kx) Cc / (1 + 0.01) = 4.9505 pF
    assert model.ceq_effective(KX, CC, GM, FP / 10) == pytest.approx(4.950495e-12, rel=1e-6)


def test_cx_extension_by_hand():
    print("eq. (2) with Cx: pole and Ceq by hand")
    # Cx = 0.25 pF: fp = gM / (2 pi 1.25 pF) = 1.27324 MHz; there Ceq = Cc (5 + 0.2 j) / (1 + j) = 2.6 - 2.4 j pF
    cx = 0.25e-12
    fp = model.ceq_pole_hz(CC, GM, cx)
    assert fp == pytest.approx(1.273240e6, rel=1e-6)
    c = model.ceq(KX, CC, GM, fp, cx)
    assert c.real == pytest.approx(2.6e-12, rel=1e-9) and c.imag == pytest.approx(-2.4e-12, rel=1e-9)
    # Far above the pole only Cc in series with Cx is left
    assert model.ceq(KX, CC, GM, 1e12, cx).real == pytest.approx(0.2e-12, rel=1e-4)


def test_cx_lowers_the_pole_and_keeps_the_low_frequency_value():
    print("eq. (2) with Cx: lower pole, same low-frequency Ceq")
    assert model.ceq_pole_hz(CC, GM, 0.1e-12) < model.ceq_pole_hz(CC, GM)
    assert model.ceq(KX, CC, GM, 1.0, 0.1e-12).real == pytest.approx(5e-12, rel=1e-6)


@pytest.mark.parametrize("args", [(4, 0, 1e-5, 1e3), (4, 1e-12, 0, 1e3), (-1, 1e-12, 1e-5, 1e3)])
def test_out_of_range_input_is_refused(args):
    print(f"ceq: {args} is refused")
    with pytest.raises(ValueError):
        model.ceq(*args)


# The loop, "Design of an LDO with capacitor multiplier", eqs. (3) to (12)

HEAVY = model.LoopParameters(gm2=25e-6, ro1=1e8, c1=1e-12, gmp=40e-3, rl=100, cl=1e-6, cc=10e-12, gm3=10e-6, kx=4)
LIGHT = replace(HEAVY, ro1=1e6, gmp=1e-4, rl=18e3, gm3=1e-3)
SWEEP = model.frequencies()
S = 2j * math.pi * SWEEP


def complete_coefficients(p):
    tau = p.cc / p.gm3
    a = p.rl * p.cl + p.kx * p.gmp * p.ro1 * p.rl * p.cc + p.rl * p.cc + tau + p.ro1 * p.c1
    b = p.rl * p.cl * tau + p.rl * p.cl * p.ro1 * p.c1 + tau * p.ro1 * p.c1 + p.rl * p.cc * p.ro1 * p.c1
    c = p.rl * p.cl * tau * p.ro1 * p.c1
    return a, b, c


def three_node(p, s):
    a, b, c = complete_coefficients(p)
    return p.beta * p.gm1 * p.ro1 * p.gmp * p.rl * (1 + s * p.cc / p.gm3) / (1 + a * s + b * s ** 2 + c * s ** 3)


def magnitude_ratio(t, reference):
    return np.abs(np.asarray(t) / np.asarray(reference))


@pytest.mark.parametrize("p", [HEAVY, LIGHT, replace(HEAVY, beta=0.6)], ids=["heavy", "light", "beta"])
def test_nodal_loop_gain_is_the_three_node_solution(p):
    print("eq. (6): nodal solution against the complete three-node form")
    s = 2j * math.pi * np.array([0.0, 10.0, 1e3, 1e5, 1e7])
    assert np.allclose(model.loop_gain(p, s), three_node(p, s), rtol=1e-9, atol=0)


def test_printed_coefficients_hold_when_the_dropped_terms_are_small():
    print("eq. (6): printed a, b, c within 1 % when Cc/gM3 << ro1 C1")
    # The dropped terms are 0.62 % of a (mostly ro1 C1) and 0.02 % of b
    p = replace(HEAVY, gm3=1e-3)
    for printed, complete in zip(model.printed_coefficients(p), complete_coefficients(p)):
        assert printed == pytest.approx(complete, rel=0.01)
    assert np.allclose(magnitude_ratio(model.loop_gain_printed(p, S), model.loop_gain(p, S)), 1, rtol=0, atol=0.01)


def test_printed_eq6_fails_when_cc_over_gm3_matches_ro1_c1():
    print("eq. (6): printed form off by more than 10 % when Cc/gM3 = ro1 C1")
    # Cc/gM3 = ro1 C1 = 100 us triples b through the dropped RL CL Cc/gM3 and ro1 C1 Cc/gM3
    p = replace(HEAVY, gm3=0.1e-6)
    assert complete_coefficients(p)[1] == pytest.approx(3 * model.printed_coefficients(p)[1], rel=0.02)
    below = SWEEP < model.loop_margins(p).ugf_hz
    error = np.abs(magnitude_ratio(model.loop_gain_printed(p, S), model.loop_gain(p, S)) - 1)[below]
    assert error.max() > 0.1


def test_light_load_limit_matches_past_the_second_pole():
    print("eq. (7): light-load limit within 2 % and 0.5 deg up to 10 MHz, past both poles")
    # k = Kx gMp ro1 Cc / CL = 0.004, Cc/gM3 = ro1 C1 / 100, ro1 C1 = RL CL / 18000
    assert LIGHT.k == pytest.approx(0.004)
    assert model.loop_margins(LIGHT).ugf_hz < 1 / (2 * math.pi * LIGHT.ro1 * LIGHT.c1) < 1e7
    below = SWEEP <= 1e7
    ratio = (model.light_load_limit(LIGHT, S) / model.loop_gain(LIGHT, S))[below]
    assert np.allclose(np.abs(ratio), 1, rtol=0, atol=0.02)
    assert np.abs(np.degrees(np.angle(ratio))).max() < 0.5


def test_light_load_limit_fails_at_heavy_load():
    print("eq. (7): off by more than 2x at k = 160")
    below = SWEEP <= model.loop_margins(HEAVY).ugf_hz
    ratio = magnitude_ratio(model.light_load_limit(HEAVY, S), model.loop_gain(HEAVY, S))[below]
    assert ratio.max() > 2


def pair_hz(p):
    return math.sqrt(p.kx * p.gmp * p.gm3 / (p.c1 * p.cl)) / (2 * math.pi)


def test_heavy_load_limit_matches_past_the_pair():
    print("eqs. (8)/(10): heavy-load limit within 3 % and 1.5 deg up to 10x the pair")
    assert HEAVY.k == pytest.approx(160)
    below = SWEEP <= 10 * pair_hz(HEAVY)
    ratio = (model.heavy_load_limit(HEAVY, S) / model.loop_gain(HEAVY, S))[below]
    assert np.allclose(np.abs(ratio), 1, rtol=0, atol=0.03)
    assert np.abs(np.degrees(np.angle(ratio))).max() < 1.5


def test_eq10_with_the_printed_cc_in_the_s2_term_disagrees():
    print("eq. (10): the printed s^2 term C1 Cc CL/(Kx gMp gM3) misses the nodal model")
    p = HEAVY
    a0 = p.gm1 * p.ro1 * p.gmp * p.rl
    pair = 1 + S * p.cl * p.c1 / (p.kx * p.gmp * p.cc) + S ** 2 * p.c1 * p.cc * p.cl / (p.kx * p.gmp * p.gm3)
    printed = a0 * (1 + S * p.cc / p.gm3) / ((1 + S * p.kx * p.gmp * p.ro1 * p.cc * p.rl) * pair)
    below = SWEEP <= 10 * pair_hz(p)
    assert np.abs(magnitude_ratio(printed, model.loop_gain(p, S)) - 1)[below].max() > 0.5


def test_damping_by_hand():
    print("eq. (11): zeta = sqrt(gM3 C1 CL / (4 Kx gMp Cc^2))")
    # 1e-23 / (4 * 4 * 0.04 * 1e-22) = 5/32
    assert model.damping(10e-6, 1e-12, 1e-6, 4, 40e-3, 10e-12) == pytest.approx(math.sqrt(5 / 32), rel=1e-12)


def test_cc_for_damping_by_hand():
    print("eq. (12): Cc = sqrt(gM3 C1 CL / (2 Kx gMp)) at zeta 1/sqrt(2)")
    # 1e-23 / 0.32 = 3.125e-23 F^2
    cc = model.cc_for_damping(10e-6, 1e-12, 1e-6, 4, 40e-3)
    assert cc == pytest.approx(math.sqrt(3.125e-23), rel=1e-12)
    assert model.damping(10e-6, 1e-12, 1e-6, 4, 40e-3, cc) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert model.cc_for_damping(10e-6, 1e-12, 1e-6, 4, 40e-3, zeta=math.sqrt(5 / 32)) == pytest.approx(10e-12)


def test_eq10_pair_has_the_damping_of_eq11():
    print("eq. (10): 1 + d s + e s^2 read from heavy_load_limit has the damping of eq. (11)")
    p = HEAVY
    w = 2 * math.pi * 1e5
    s = 1j * w
    a0 = p.gm1 * p.ro1 * p.gmp * p.rl
    pair = a0 * (1 + s * p.cc / p.gm3) / ((1 + s * p.kx * p.gmp * p.ro1 * p.cc * p.rl) * model.heavy_load_limit(p, s))
    d = pair.imag / w
    e = (1 - pair.real) / w ** 2
    assert d == pytest.approx(p.cl * p.c1 / (p.kx * p.gmp * p.cc), rel=1e-9)
    assert e == pytest.approx(p.c1 * p.cl / (p.kx * p.gmp * p.gm3), rel=1e-9)
    assert d / (2 * math.sqrt(e)) == pytest.approx(model.damping(p.gm3, p.c1, p.cl, p.kx, p.gmp, p.cc), rel=1e-9)


# Margins

def test_phase_margin_of_a_two_pole_loop():
    print("phase_margin: poles at 1 kHz and 1 MHz, unity gain at 1 MHz, PM = 135 - atan(1000) deg")
    # A0 = sqrt(2 (1 + 1e6)) puts abs(T) = 1 exactly at the second pole
    s = 1j * SWEEP
    t = math.sqrt(2 * (1 + 1e6)) / ((1 + s / 1e3) * (1 + s / 1e6))
    margins = model.phase_margin(SWEEP, t)
    assert margins.crossings == 1
    assert margins.ugf_hz == pytest.approx(1e6, rel=0.005)
    assert margins.pm_deg == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.1)
    assert margins.gm_db == math.inf


def bump_loop(f, q):
    # Two poles at 10 Hz, two zeros at 1 kHz (0.2 left above them), and a pair at 1 MHz peaking at 0.2 q
    s = 1j * f
    return 2000 * ((1 + s / 1e3) / (1 + s / 10)) ** 2 / (1 + s / (q * 1e6) + (s / 1e6) ** 2)


@pytest.mark.parametrize("q, worst", [(6, 0), (8, 2)])
def test_phase_margin_takes_the_least_of_three_crossings(q, worst):
    print(f"phase_margin: three unity crossings, Q {q}, least PM at crossing {worst}")
    margins = model.phase_margin(SWEEP, bump_loop(SWEEP, q))
    assert margins.crossings == 3
    assert int(np.argmin(margins.pm_each_deg)) == worst
    assert margins.pm_deg == min(margins.pm_each_deg)
    assert margins.ugf_hz == margins.crossing_hz[worst]

    # check each crossing against the loop evaluated there
    t = bump_loop(np.array(margins.crossing_hz), q)
    assert np.allclose(np.abs(t), 1, rtol=0, atol=0.003)
    assert np.allclose(180 + np.degrees(np.angle(t)), margins.pm_each_deg, rtol=0, atol=0.5)


@pytest.mark.parametrize("a0", [4.0, 7.8])
def test_gain_margin_of_three_equal_poles(a0):
    print(f"phase_margin: A0 {a0} over (1 + s/1 kHz)^3, -180 deg at sqrt(3) kHz where abs(T) = A0/8")
    t = a0 / (1 + 1j * SWEEP / 1e3) ** 3
    margins = model.phase_margin(SWEEP, t)
    assert margins.gm_db == pytest.approx(20 * math.log10(8 / a0), abs=0.01)

    # unity gain where (1 + x^2)^1.5 = A0
    x = math.sqrt(a0 ** (2 / 3) - 1)
    assert margins.ugf_hz == pytest.approx(1e3 * x, rel=0.005)
    assert margins.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)


def test_three_equal_poles_just_past_a0_8_go_unstable():
    print("phase_margin: A0 8.2 over (1 + s/1 kHz)^3 has a negative PM")
    margins = model.phase_margin(SWEEP, 8.2 / (1 + 1j * SWEEP / 1e3) ** 3)
    assert -1.0 < margins.pm_deg < 0


@pytest.mark.parametrize("phase, gm_first, gm_last", [
    ([-90, -150, -210, -150, -150, -150], 25, 30),
    ([-90, -150, -170, -190, -150, -150], 30, 25),
])
def test_gain_margin_takes_the_least_of_two_crossings(phase, gm_first, gm_last):
    print(f"phase_margin: two -180 deg crossings with {gm_first} and {gm_last} dB of margin")
    # Gain and phase are linear in log f between these decades, as the interpolation assumes
    f = 10.0 ** np.arange(6)
    gain_db = np.array([10, -10, -40, -20, -40, -60])
    t = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    assert model.phase_margin(f, t).gm_db == pytest.approx(min(gm_first, gm_last), abs=1e-9)


GOOD_F = np.array([1.0, 10.0, 100.0])
GOOD_T = np.array([10.0, 1.0 - 1j, 0.01j])


@pytest.mark.parametrize("f, t", [
    (GOOD_F[:2], GOOD_T),
    (GOOD_F, np.array([10.0, np.nan, 0.01])),
    (GOOD_F[::-1], GOOD_T),
    (GOOD_F, np.array([0.5, 2.0, 0.1])),
    (GOOD_F, np.array([10.0, 5.0, 2.0])),
    (GOOD_F[:2], GOOD_T[:2]),
], ids=["unequal", "nan", "descending", "starts-below-unity", "no-crossing", "two-points"])
def test_phase_margin_refuses_garbled_input(f, t):
    print("phase_margin: garbled sweep is refused")
    with pytest.raises(ValueError):
        model.phase_margin(f, t)


# Closed loop

def test_closed_loop_pair_of_the_three_node_loop():
    print("closed_loop_damping: roots of D(s) + beta A0 (1 + s Cc/gM3) at heavy load, beta 0.5")
    p = replace(HEAVY, beta=0.5)
    a, b, c = complete_coefficients(p)
    a0 = p.beta * p.gm1 * p.ro1 * p.gmp * p.rl
    roots = np.roots([c, b, a + a0 * p.cc / p.gm3, 1 + a0])
    pair = roots[np.argmax(roots.imag)]
    zeta, f = model.closed_loop_damping(p)
    assert zeta == pytest.approx(-pair.real / abs(pair), rel=0.01)
    assert f == pytest.approx(abs(pair) / (2 * math.pi), rel=0.01)
    assert zeta < 0.2


def test_closed_loop_without_c1_has_real_poles():
    print("closed_loop_damping: C1 = 0 leaves a quadratic with real roots, (1.0, nan)")
    p = replace(HEAVY, ro1=1e6, c1=0.0, gmp=1e-3, rl=1e3, cl=1e-7, cc=1e-11, gm3=1e-6)
    a, b, _ = complete_coefficients(p)
    a0 = p.gm1 * p.ro1 * p.gmp * p.rl
    roots = np.sort(np.roots([b, a + a0 * p.cc / p.gm3, 1 + a0]))
    assert np.all(roots.imag == 0)
    assert np.allclose(np.sort(model.closed_loop_poles(p).real), roots.real, rtol=1e-9)
    zeta, f = model.closed_loop_damping(p)
    assert zeta == 1.0 and math.isnan(f)


@pytest.mark.parametrize("order", [1, -1])
def test_closed_loop_damping_takes_the_least_damped_pair(monkeypatch, order):
    print(f"closed_loop_damping: zeta 0.6 and 0.2 pairs, order {order}")
    # pairs at 1 and 2 Mrad/s with a real pole between them
    pairs = [1e6 * np.exp(1j * (math.pi - math.acos(0.6))), 2e6 * np.exp(1j * (math.pi - math.acos(0.2)))]
    roots = np.array([pairs[0], pairs[0].conjugate(), -1.5e6, pairs[1], pairs[1].conjugate()])[::order]
    monkeypatch.setattr(model, "closed_loop_poles", lambda p: roots)
    zeta, f = model.closed_loop_damping(HEAVY)
    assert zeta == pytest.approx(0.2, rel=1e-9)
    assert f == pytest.approx(2e6 / (2 * math.pi), rel=1e-9)


# Extensions

def test_beta_scales_the_loop_gain():
    print("beta 0.6 scales T by exactly 0.6")
    ratio = model.loop_gain(replace(HEAVY, beta=0.6), S) / model.loop_gain(HEAVY, S)
    assert np.allclose(ratio, 0.6, rtol=1e-12, atol=0)


FOLLOWED = replace(LIGHT, gmp=1e-3, rl=1.8e3, gm10=8e-6, g_ng=10e-6, c_ng=100e-12)


def test_follower_gain_is_gm10_over_g_ng():
    print("follower: DC gain gm10/g_ng")
    a0 = FOLLOWED.gm1 * FOLLOWED.ro1 * FOLLOWED.gmp * FOLLOWED.rl
    assert model.loop_gain(FOLLOWED, 0)[0].real == pytest.approx(a0 * 0.8, rel=1e-12)


def test_larger_follower_conductance_raises_pm():
    print("follower: PM rises with g_ng when its pole is near unity gain")
    # g_ng 10 uS over 100 pF puts the pole at 16 kHz, near the 10 kHz crossing
    pm = [model.loop_margins(replace(FOLLOWED, g_ng=g)).pm_deg for g in (10e-6, 20e-6, 40e-6)]
    assert pm[0] < pm[1] < pm[2]
    assert pm[0] < model.loop_margins(replace(FOLLOWED, gm10=0.0)).pm_deg - 20


def test_dynamic_bias_raises_low_frequency_gain_only():
    print("dynamic bias: DC gain times g_ng/(g_ng - gm_dyn) = 2, unchanged far above w_dyn")
    dynamic = replace(FOLLOWED, gm_dyn=5e-6, w_dyn=2 * math.pi * 10)
    assert (model.loop_gain(dynamic, 0) / model.loop_gain(FOLLOWED, 0))[0] == pytest.approx(2, rel=1e-12)
    s = 2j * math.pi * np.array([1e5, 1e6])
    assert np.allclose(model.loop_gain(dynamic, s) / model.loop_gain(FOLLOWED, s), 1, rtol=0, atol=1e-4)


@pytest.mark.parametrize("field, value", [
    ("gm2", 0.0), ("gm2", -25e-6), ("rl", math.nan), ("c1", -1e-18), ("cc2", math.nan),
    ("gm_dyn", -1e-9), ("w_dyn", 0.0), ("w_dyn", math.nan), ("kx", "4"),
])
def test_loop_parameters_refuse_garbled_fields(field, value):
    print(f"LoopParameters: {field} = {value!r} is refused")
    with pytest.raises(ValueError):
        replace(HEAVY, **{field: value})


def test_loop_parameters_accept_the_edges():
    print("LoopParameters: c1 = 0, gm2 = 1 pS and gm_dyn just below g_ng are accepted")
    replace(HEAVY, c1=0.0)
    replace(HEAVY, gm2=1e-12)
    replace(FOLLOWED, gm_dyn=9.9e-6, w_dyn=10.0)


def test_loop_parameters_need_every_paper_field():
    print("LoopParameters: a missing field is refused")
    with pytest.raises(TypeError):
        model.LoopParameters(gm2=25e-6, ro1=1e8, c1=1e-12, gmp=40e-3, rl=100, cl=1e-6, cc=10e-12, gm3=10e-6)


def test_loop_parameters_refuse_dynamic_bias_past_g_ng():
    print("LoopParameters: gm_dyn just above g_ng is refused")
    with pytest.raises(ValueError):
        replace(FOLLOWED, gm_dyn=10.1e-6, w_dyn=10.0)


# MiM area

def test_mim_area_saved_by_hand():
    print("MiM area: ((5 * 0.5 + 4 * 10) - 10.5) pF at 2 fF/um2 = 16000 um2")
    assert model.mim_area_saved(4, 10e-12, 0.5e-12, 2e-3) == pytest.approx(1.6e-8, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: model.damping(math.nan, 1e-12, 1e-6, 4, 40e-3, 10e-12),
    lambda: model.cc_for_damping(10e-6, math.nan, 1e-6, 4, 40e-3),
    lambda: model.mim_area_saved(4, 10e-12, 0.5e-12, -2e-3),
    lambda: model.mim_area_saved(4, math.nan, 0.5e-12, 2e-3),
], ids=["damping-nan", "cc-nan", "mim-negative-density", "mim-nan"])
def test_figures_refuse_garbled_input(call):
    print("damping, cc_for_damping, mim_area_saved: garbled input is refused")
    with pytest.raises(ValueError):
        call()


def test_cb_adds_to_the_sense_node_and_lowers_the_multiplier_pole():
    print("Cb of 2 pF at nb: the loop gain equals one with Cx raised by 2 pF, and differs from one without")
    base = replace(HEAVY, cc2=0.1e-12, gm4=4e-6, cx=0.2e-12)
    f = model.frequencies(1e3, 1e7, 20)
    s = 2j * math.pi * f
    with_cb = model.loop_gain(replace(base, cb=2e-12), s)
    as_cx = model.loop_gain(replace(base, cx=2.2e-12), s)
    without = model.loop_gain(base, s)
    assert np.allclose(with_cb, as_cx, rtol=1e-12)
    assert np.max(np.abs(with_cb / without - 1)) > 0.01

    # Check the pole by hand: gM4 / (2 pi (Cc2 + Cx + Cb)) = 4 uS / (2 pi 2.3 pF) = 276.8 kHz
    assert model.ceq_pole_hz(0.1e-12, 4e-6, 0.2e-12 + 2e-12) == pytest.approx(276.8e3, rel=1e-3)


def test_negative_cb_is_refused():
    with pytest.raises(ValueError, match="cb"):
        replace(HEAVY, cb=-1e-12)
