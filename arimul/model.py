"""Capacitor-multiplier LDO equations."""

import math
from dataclasses import dataclass

import numpy as np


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


# The loop: "Design of an LDO with capacitor multiplier", eqs. (3) to (12)

PAPER_CONTEXT = ('The paper compares its 20 pF of Cc with the 99 pF of a nested Miller design ("Design of an '
                 'LDO with capacitor multiplier", after eq. (12)). Its gm values are not given, so the '
                 'comparison is context only and is not recomputed here.')

NODES = ("nb", "n2", "n1", "ng", "vout", "nf")


@dataclass(frozen=True)
class LoopParameters:
    """Small-signal values of the loop at one operating point, SI units, in the paper's symbols.

    gm2 is one input device's transconductance, so the amplifier's gM1 of eq. (3) is Kx gm2. ro1 and c1
    are the resistance and parasitic capacitance at n1, gmp the pass device's transconductance, rl and cl
    the output's resistance and capacitance, cc the Miller capacitor into the diode M3 of conductance gm3,
    kx the mirror ratio.

    Named extensions, each of which the paper's model leaves out:
    - beta, the divider ratio, because the loop is broken at VSNS;
    - cc2, gm4 and cx, the capacitor multiplier at n1 (eq. (2) with Cx);
    - cb, a capacitor from the sense node nb to VSS, which lowers the multiplier's pole near the pair of
      eq. (10), where the real part of Ceq damps it;
    - cn2, the gate capacitance at M3's node n2;
    - split_input: the two input devices drive the diode nodes nb and n2, which are also the multipliers'
      sense nodes, so each half of the amplifier's signal passes the pole of its node;
    - gm10, g_ng, c_ng and cgd_p, the follower and the pass gate: gm10 drives ng, whose conductance g_ng
      (gm10 + gmb10 + the sinks' gds) and capacitance c_ng set the follower's pole; cgd_p couples ng to
      VOUT. gm10 = 0 leaves the follower out (gain 1, no pole);
    - gm_dyn and w_dyn, the dynamic bias: the sink at ng follows the sense device through a low-pass
      filter of pole w_dyn (rad/s), so it adds -gm_dyn / (1 + s / w_dyn) to g_ng. Positive feedback, so
      g_ng - gm_dyn must stay positive.
    """
    gm2: float
    ro1: float
    c1: float
    gmp: float
    rl: float
    cl: float
    cc: float
    gm3: float
    kx: float
    beta: float = 1.0
    cc2: float = 0.0
    gm4: float = 1.0
    cx: float = 0.0
    cb: float = 0.0
    cn2: float = 0.0
    split_input: bool = False
    gm10: float = 0.0
    g_ng: float = 1.0
    c_ng: float = 0.0
    cgd_p: float = 0.0
    gm_dyn: float = 0.0
    w_dyn: float = math.inf

    def __post_init__(self):
        for name in ("gm2", "ro1", "gmp", "rl", "cl", "cc", "gm3", "kx", "beta", "gm4", "g_ng"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0 and math.isfinite(value)):
                raise ValueError(f"LoopParameters.{name} = {value!r}: must be a positive number")
        if not (self.w_dyn > 0):
            raise ValueError(f"LoopParameters.w_dyn = {self.w_dyn!r}: must be positive")
        if self.gm_dyn >= self.g_ng:
            raise ValueError(f"LoopParameters.gm_dyn = {self.gm_dyn!r}: must stay below g_ng = {self.g_ng!r}, "
                             "else the dynamic bias latches the pass gate")
        for name in ("c1", "cc2", "cx", "cb", "cn2", "gm10", "c_ng", "cgd_p", "gm_dyn"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value >= 0 and math.isfinite(value)):
                raise ValueError(f"LoopParameters.{name} = {value!r}: must be a number of at least 0")

    @property
    def gm1(self):
        """The amplifier's transconductance into n1, the paper's gM1."""
        return self.kx * self.gm2

    @property
    def k(self):
        """k = gmp Kx Cc ro1 / CL: below 1 the output pole dominates, above 1 the multiplied Miller term."""
        return self.gmp * self.kx * self.cc * self.ro1 / self.cl

    @property
    def c1_total(self):
        """C1 at low frequency: the parasitic part and the multiplied Cc2, (1 + Kx) Cc2."""
        return self.c1 + (1 + self.kx) * self.cc2


def _matrices(p):
    """Conductance and capacitance matrices of eqs. (3) to (5) with the extensions, over NODES, and the
    excitation vector of a signal vfb at M2's gate. Rows are currents leaving each node."""
    size = len(NODES)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    b = np.zeros(size)
    nb, n2, n1, ng, out, nf = range(size)
    gm7, gm8 = p.kx * p.gm3, p.kx * p.gm4

    # sense nodes: the diodes, their gate loads and the two capacitors
    g[nb, nb] = p.gm4
    c[nb, nb] = p.cx + p.cb + p.cc2
    c[nb, n1] = -p.cc2
    g[n2, n2] = p.gm3
    c[n2, n2] = p.cn2 + p.cc
    c[n2, out] = -p.cc

    # n1: M8 sources Kx times M4's current, M6 sinks Kx times M3's, Cc2 returns to nb
    g[n1, n1] = 1 / p.ro1
    c[n1, n1] = p.c1 + p.cc2
    c[n1, nb] = -p.cc2
    g[n1, nb] = gm8
    g[n1, n2] = -gm7

    # amplifier input: each half at its diode node, or all of gM1 at n1 as in eq. (3)
    if p.split_input:
        b[nb] = p.gm2 / 2
        b[n2] = -p.gm2 / 2
    else:
        b[n1] = -p.gm1

    # follower and pass gate, or an ideal buffer
    if p.gm10 > 0:
        g[ng, ng] = p.g_ng
        g[ng, n1] = -p.gm10
        c[ng, ng] = p.c_ng + p.cgd_p
        c[ng, out] = -p.cgd_p
        c[out, ng] = -p.cgd_p
        c[out, out] = p.cgd_p
        g[out, ng] = p.gmp
    else:
        g[ng, ng] = 1.0
        g[ng, n1] = -1.0
        g[out, ng] = p.gmp

    # dynamic bias: nf follows ng through the filter, and the sink at ng follows nf
    g[nf, nf] = 1.0
    g[nf, ng] = -1.0
    if p.gm10 > 0 and p.gm_dyn > 0:
        g[ng, nf] = -p.gm_dyn
        if math.isfinite(p.w_dyn):
            c[nf, nf] = 1.0 / p.w_dyn

    # output: load, CL and Cc
    g[out, out] = 1 / p.rl
    c[out, out] += p.cl + p.cc
    c[out, n2] = -p.cc
    return g, c, b


def loop_gain(p, s):
    """The return ratio at VSNS at complex frequencies s (rad/s): the nodal solution of eqs. (3) to (5) with
    the extensions, T = -beta Vout / vfb, positive real at DC for negative feedback."""
    g, c, b = _matrices(p)
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    a = g[None, :, :] + s[:, None, None] * c[None, :, :]
    rhs = np.broadcast_to(-b.astype(complex), (len(s), len(b)))[..., None]
    v = np.linalg.solve(a, rhs)[..., 0]
    return -p.beta * v[:, NODES.index("vout")]


def _pencil_poles(g, c):
    """Roots of det(G + s C) = 0 (rad/s). Rows without capacitance are eliminated first."""
    keep = [i for i in range(len(g)) if np.any(c[i] != 0)]
    drop = [i for i in range(len(g)) if i not in keep]
    if drop:
        gkk = g[np.ix_(keep, keep)]
        gkd = g[np.ix_(keep, drop)]
        gdk = g[np.ix_(drop, keep)]
        gdd = g[np.ix_(drop, drop)]
        g = gkk - gkd @ np.linalg.solve(gdd, gdk)
        c = c[np.ix_(keep, keep)]
    return np.linalg.eigvals(-np.linalg.solve(c, g))


def closed_loop_poles(p):
    """Poles of the closed loop (rad/s): VREF held, FB = beta VOUT, so (G + s C) V = 0."""
    g, c, b = _matrices(p)
    g = g.copy()
    g[:, NODES.index("vout")] += b * p.beta
    return _pencil_poles(g, c)


def open_loop_poles(p):
    """Poles of the loop broken at VSNS (rad/s), slowest first."""
    g, c, _ = _matrices(p)
    poles = _pencil_poles(g, c)
    return poles[np.argsort(np.abs(poles))]


def closed_loop_damping(p):
    """The least-damped complex closed-loop pole pair: (zeta, frequency in Hz); (1.0, nan) when every pole
    is real."""
    best = (1.0, math.nan)
    for root in closed_loop_poles(p):
        if root.imag > 1e-9 * abs(root):
            zeta = -root.real / abs(root)
            if zeta < best[0]:
                best = (float(zeta), float(abs(root) / (2 * math.pi)))
    return best


def printed_coefficients(p):
    """a, b, c of eq. (6) as printed, with C1 = c1 + (1 + Kx) Cc2."""
    c1 = p.c1_total
    a = p.rl * (p.cl + p.kx * p.gmp * p.ro1 * p.cc)
    b = p.rl * p.cl * p.ro1 * c1
    c = c1 * p.cc * p.cl * p.ro1 * p.rl / p.gm3
    return a, b, c


def loop_gain_printed(p, s):
    """Eq. (6) as printed, times beta: T = gM1 ro1 gMp RL (1 + Cc s / gM3) / (1 + a s + b s^2 + c s^3)."""
    a, b, c = printed_coefficients(p)
    s = np.asarray(s)
    return (p.beta * p.gm1 * p.ro1 * p.gmp * p.rl * (1 + p.cc * s / p.gm3)
            / (1 + a * s + b * s ** 2 + c * s ** 3))


def light_load_limit(p, s):
    """Eq. (7): with RL CL far above Kx gMp ro1 Cc RL the zero cancels a pole, T = A0 / ((1 + s RL CL)(1 + s
    ro1 C1)), with A0 = beta gM1 ro1 gMp RL."""
    a0 = p.beta * p.gm1 * p.ro1 * p.gmp * p.rl
    return a0 / ((1 + s * p.rl * p.cl) * (1 + s * p.ro1 * p.c1_total))


def heavy_load_limit(p, s):
    """Eqs. (8) and (10): with Kx gMp ro1 Cc far above CL,
    T = A0 (1 + s Cc/gM3) / ((1 + s Kx gMp ro1 Cc RL)(1 + s CL C1/(Kx gMp Cc) + s^2 C1 CL/(Kx gMp gM3))).
    As printed, eq. (10)'s s^2 term carries an extra Cc; from eq. (6) it is C1 CL / (Kx gMp gM3), which
    eq. (11) agrees with."""
    c1 = p.c1_total
    a0 = p.beta * p.gm1 * p.ro1 * p.gmp * p.rl
    pair = 1 + s * p.cl * c1 / (p.kx * p.gmp * p.cc) + s ** 2 * c1 * p.cl / (p.kx * p.gmp * p.gm3)
    return a0 * (1 + s * p.cc / p.gm3) / ((1 + s * p.kx * p.gmp * p.ro1 * p.cc * p.rl) * pair)


def _positive(function, **values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{function}: {name} = {value!r} must be a positive number")


def damping(gm3, c1, cl, kx, gmp, cc):
    """Eq. (11): zeta = sqrt(gM3 C1 CL / (4 Kx gMp Cc^2)), the damping of eq. (10)'s pair."""
    _positive("damping", gm3=gm3, c1=c1, cl=cl, kx=kx, gmp=gmp, cc=cc)
    return math.sqrt(gm3 * c1 * cl / (4 * kx * gmp * cc ** 2))


def cc_for_damping(gm3, c1, cl, kx, gmp, zeta=1 / math.sqrt(2)):
    """Eq. (12) for any zeta: Cc = sqrt(gM3 C1 CL / (4 zeta^2 Kx gMp)); at zeta = 1/sqrt(2) it is
    sqrt(gM3 C1 CL / (2 Kx gMp))."""
    _positive("cc_for_damping", gm3=gm3, c1=c1, cl=cl, kx=kx, gmp=gmp, zeta=zeta)
    return math.sqrt(gm3 * c1 * cl / (4 * zeta ** 2 * kx * gmp))


@dataclass(frozen=True)
class Margins:
    pm_deg: float              # least over every unity crossing
    gm_db: float               # least over every -180 deg crossing below unity gain; inf when none
    crossings: int             # unity crossings
    ugf_hz: float              # the crossing where the least PM lies
    crossing_hz: tuple         # every unity crossing
    pm_each_deg: tuple         # PM at each crossing, in order


def phase_margin(f, t):
    """Margins of a return ratio t sampled at ascending frequencies f (Hz), positive real at DC.

    Every unity crossing of abs(t) counts, and the phase margin is the least over them, so a loop whose
    gain rises again after a good first crossing is judged at its worst. The phase is unwrapped from the
    lowest frequency. Fails when the sweep holds no unity crossing or starts below unity gain."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise ValueError("phase_margin: f and t must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise ValueError("phase_margin: non-finite sample")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("phase_margin: frequencies must be positive and ascending")
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise ValueError(f"phase_margin: gain {magnitude[0]:.3g} at {f[0]:.3g} Hz, the sweep starts below unity")
    phase = np.degrees(np.unwrap(np.angle(t)))
    logf = np.log(f)
    logm = np.log(magnitude)

    crossing_hz, pm_each = [], []
    for i in np.nonzero((logm[:-1] > 0) != (logm[1:] > 0))[0]:
        share = logm[i] / (logm[i] - logm[i + 1])
        crossing_hz.append(float(np.exp(logf[i] + share * (logf[i + 1] - logf[i]))))
        ph = phase[i] + share * (phase[i + 1] - phase[i])
        pm_each.append(float((180.0 + ph + 180.0) % 360.0 - 180.0))
    if not crossing_hz:
        raise ValueError("phase_margin: no unity crossing in the sweep")

    gm_db = math.inf
    shifted = (phase + 180.0) / 360.0
    for i in np.nonzero(np.floor(shifted[:-1]) != np.floor(shifted[1:]))[0]:
        edge = max(np.floor(shifted[i]), np.floor(shifted[i + 1]))
        share = (shifted[i] - edge) / (shifted[i] - shifted[i + 1])
        level = logm[i] + share * (logm[i + 1] - logm[i])
        if level < 0:
            gm_db = min(gm_db, float(-20.0 * level / math.log(10)))

    worst = int(np.argmin(pm_each))
    return Margins(pm_deg=pm_each[worst], gm_db=gm_db, crossings=len(crossing_hz), ugf_hz=crossing_hz[worst],
                   crossing_hz=tuple(crossing_hz), pm_each_deg=tuple(pm_each))


def frequencies(f_start=0.1, f_stop=1e9, points_per_decade=100):
    decades = math.log10(f_stop / f_start)
    return np.logspace(math.log10(f_start), math.log10(f_stop), int(round(points_per_decade * decades)) + 1)


def loop_margins(p, f=None):
    f = frequencies() if f is None else f
    return phase_margin(f, loop_gain(p, 2j * math.pi * f))


def mim_area_saved(kx, cc, cc2, capacitance_per_area):
    """Area (m2) of plain Miller MiMs of equal effect, (1 + Kx) Cc2 and Kx Cc, minus that of the drawn Cc2
    and Cc, at the given capacitance per area (F/m2)."""
    _positive("mim_area_saved", kx=kx, cc=cc, cc2=cc2, capacitance_per_area=capacitance_per_area)
    plain = ((1 + kx) * cc2 + kx * cc) / capacitance_per_area
    drawn = (cc2 + cc) / capacitance_per_area
    return plain - drawn
