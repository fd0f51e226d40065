"""Tests of eq. (2), "Design of an LDO with capacitor multiplier"."""

import math

import pytest

from arimul import model

KX, CC, GM = 4.0, 1e-12, 10e-6          # hand case: fp = gM / (2 pi Cc) = 1.59155 MHz
FP = GM / (2 * math.pi * CC)


def test_low_frequency_is_one_plus_kx_times_cc():
    assert model.ceq(KX, CC, GM, 1.0) == pytest.approx(5e-12, rel=1e-9)


def test_at_the_pole_it_is_half_with_minus_45_degrees():
    # (1 + Kx) Cc / (1 + j) = 2.5 pF - j 2.5 pF
    c = model.ceq(KX, CC, GM, FP)
    assert c.real == pytest.approx(2.5e-12, rel=1e-9) and c.imag == pytest.approx(-2.5e-12, rel=1e-9)


def test_effective_at_a_tenth_of_the_pole():
    # (1 + Kx) Cc / (1 + 0.01) = 4.9505 pF
    assert model.ceq_effective(KX, CC, GM, FP / 10) == pytest.approx(4.950495e-12, rel=1e-6)


def test_cx_extension_by_hand():
    # Cx = 0.25 pF: fp = gM / (2 pi 1.25 pF) = 1.27324 MHz; there Ceq = Cc (5 + 0.2 j) / (1 + j) = 2.6 - 2.4 j pF
    cx = 0.25e-12
    fp = model.ceq_pole_hz(CC, GM, cx)
    assert fp == pytest.approx(1.273240e6, rel=1e-6)
    c = model.ceq(KX, CC, GM, fp, cx)
    assert c.real == pytest.approx(2.6e-12, rel=1e-9) and c.imag == pytest.approx(-2.4e-12, rel=1e-9)
    # Far above the pole only Cc in series with Cx is left
    assert model.ceq(KX, CC, GM, 1e12, cx).real == pytest.approx(0.2e-12, rel=1e-4)


def test_cx_lowers_the_pole_and_keeps_the_low_frequency_value():
    assert model.ceq_pole_hz(CC, GM, 0.1e-12) < model.ceq_pole_hz(CC, GM)
    assert model.ceq(KX, CC, GM, 1.0, 0.1e-12).real == pytest.approx(5e-12, rel=1e-6)


@pytest.mark.parametrize("args", [(4, 0, 1e-5, 1e3), (4, 1e-12, 0, 1e3), (-1, 1e-12, 1e-5, 1e3)])
def test_out_of_range_input_is_refused(args):
    with pytest.raises(ValueError):
        model.ceq(*args)
