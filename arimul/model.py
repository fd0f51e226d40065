"""Capacitor-multiplier LDO equations."""

import math


def ceq(kx, cc, gm_sense, f, cx=0.0):
    """Complex equivalent capacitance at n1 (F), SI units throughout.

    "Design of an LDO with capacitor multiplier" (Journal of Semiconductors 31(7), 2010), eq. (2), gives
    Ceq = (1 + Kx) Cc / (1 + s Cc / gM), with gM the sensing diode's conductance (Rc = 1/gM).

    Cx is a named extension, the gate capacitance at the sense node in parallel with the diode. Solving the
    sense node with it gives Ceq = Cc ((1 + Kx) gM + s Cx) / (gM + s (Cc + Cx)), which is eq. (2) when
    Cx = 0.
    """
    if kx < 0 or cc <= 0 or gm_sense <= 0 or cx < 0:
        raise ValueError(f"ceq: Kx {kx}, Cc {cc} F, gM {gm_sense} S, Cx {cx} F out of range")
    s = 2j * math.pi * f
    return cc * ((1 + kx) * gm_sense + s * cx) / (gm_sense + s * (cc + cx))


def ceq_effective(kx, cc, gm_sense, f, cx=0.0):
    """Effective capacitance Im(Y)/omega (F) at n1, with Y = s Ceq, which is the real part of eq. (2)'s Ceq.
    With Cx = 0 it is (1 + Kx) Cc / (1 + (f/fp)^2), fp = gM / (2 pi Cc)."""
    return ceq(kx, cc, gm_sense, f, cx).real


def ceq_pole_hz(cc, gm_sense, cx=0.0):
    """The multiplier's pole fp = gM / (2 pi (Cc + Cx)) (Hz), eq. (2)'s pole with the Cx extension."""
    if cc <= 0 or gm_sense <= 0 or cx < 0:
        raise ValueError(f"ceq_pole_hz: Cc {cc} F, gM {gm_sense} S, Cx {cx} F out of range")
    return gm_sense / (2 * math.pi * (cc + cx))
