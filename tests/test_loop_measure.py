"""Loop probe measure tests."""

import math

import numpy as np
import pytest

from arimul import post, render, spice
from conftest import need

GM = 1e-3                 # every stage's transconductance
R_SOURCE = 10e3           # driver's output resistance at the probe
R_LOAD = 10e3             # loaded node's resistance to ground
SWEEP = "dec 40 10 1g"    # the loop bench's density
FINE_SWEEP = "dec 400 10 1g"


def parallel_rc(node, r, c):
    lines = f"r_{node} {node} 0 {r:.9g}\n"
    if c:
        lines += f"c_{node} {node} 0 {c:.9g}\n"
    return lines, lambda s: r / (1 + s * r * c)


def peaking(node, r0, rt, f0, q):
    """R0 in series with a parallel tank of Q = Rt / (w0 L), a gain of 1 + Rt/R0 at f0."""
    w0 = 2 * math.pi * f0
    inductance = rt / (w0 * q)
    capacitance = 1 / (w0 ** 2 * inductance)
    lines = (f"r0_{node} {node} tank_{node} {r0:.9g}\n"
             f"rt_{node} tank_{node} 0 {rt:.9g}\n"
             f"l_{node} tank_{node} 0 {inductance:.9g}\n"
             f"ct_{node} tank_{node} 0 {capacitance:.9g}\n")
    return lines, lambda s: r0 + 1 / (1 / rt + 1 / (s * inductance) + s * capacitance)


def notch(node, r0, depth, f0, q):
    """R0 across a series RLC of Q = w0 L / Rs, a gain of 1 / depth at f0."""
    w0 = 2 * math.pi * f0
    rs = r0 / (depth - 1)
    inductance = q * rs / w0
    capacitance = 1 / (w0 ** 2 * inductance)
    lines = (f"r0_{node} {node} 0 {r0:.9g}\n"
             f"rs_{node} {node} series_{node} {rs:.9g}\n"
             f"l_{node} series_{node} trap_{node} {inductance:.9g}\n"
             f"c_{node} trap_{node} 0 {capacitance:.9g}\n")

    def impedance(s):
        arm = rs + s * inductance + 1 / (s * capacitance)
        return r0 * arm / (r0 + arm)
    return lines, impedance


class Loop:
    """A loop of transconductance stages from the loaded node sns to an inverting output that drives the
    probe's driving node drv through R_SOURCE. The loaded node has R_LOAD and c_load to ground."""

    def __init__(self, stages, c_load=0.0):
        self.stages = stages
        self.c_load = c_load

    def netlist(self):
        lines = f"rin sns 0 {R_LOAD:.9g}\n"
        if self.c_load:
            lines += f"cin sns 0 {self.c_load:.9g}\n"
        previous = "sns"
        for k, (stage_lines, _) in enumerate(self.stages, 1):
            lines += f"g{k} 0 n{k} {previous} 0 {GM:.9g}\n" + stage_lines
            previous = f"n{k}"
        return lines + f"eout out 0 {previous} 0 -1\nrout out drv {R_SOURCE:.9g}\n"

    def return_ratio(self, f):
        """The analytic return ratio, the forward gain times the divider of R_SOURCE into the loaded node."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        forward = np.ones_like(s)
        for _, impedance in self.stages:
            forward = forward * GM * impedance(s)
        z_load = R_LOAD / (1 + s * R_LOAD * self.c_load)
        return forward * z_load / (z_load + R_SOURCE)


def measure(loop, folder, sweep=SWEEP):
    """Run Tian's probe between drv and sns and return the written frequencies and return ratio."""
    text = ("* loop probe test\n"
            "{% from 'tian.j2' import tian_probe, tian_runs %}\n"
            + loop.netlist()
            + "{{ tian_probe('t', 'drv', 'sns') }}\n"
            ".control\nset num_threads=1\n"
            "{{ tian_runs([('t', 'drv', 'sns')], sweep) }}\n"
            "wrdata loop_t.txt t_t\n"
            ".endc\n.end\n")
    spice.run(render.environment().from_string(text).render(sweep=sweep), folder, ())
    return post.read_return_ratio(folder / "loop_t.txt")


def crossing_margins(loop, f_low=10.0, f_high=1e9):
    """Each unity crossing of the analytic return ratio and its phase margin, found by bisection."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), 200001)
    excess = np.log(np.abs(loop.return_ratio(f)))
    found = []
    for i in np.nonzero((excess[:-1] > 0) != (excess[1:] > 0))[0]:
        low, high = f[i], f[i + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (math.log(abs(loop.return_ratio(middle))) > 0) == (excess[i] > 0):
                low = middle
            else:
                high = middle
        fc = math.sqrt(low * high)

        # Unwrap the phase along a dense sweep up to the crossing
        path = np.logspace(math.log10(f_low), math.log10(fc), 20001)
        phase = np.degrees(np.unwrap(np.angle(loop.return_ratio(path))))[-1]
        found.append((fc, 180.0 + phase))
    return found


# Two poles, the second made by R_SOURCE against R_LOAD and c_load, so the probe's loading sets it
TWO_POLE_T0 = 1000.0
TWO_POLE_F1 = 1e3
TWO_POLE_F2 = 1e6


def two_pole_loop():
    r_first = TWO_POLE_T0 * (R_LOAD + R_SOURCE) / R_LOAD / GM
    stages = [parallel_rc("n1", r_first, 1 / (2 * math.pi * r_first * TWO_POLE_F1)),
              parallel_rc("n2", 1 / GM, 0.0)]
    r_parallel = R_LOAD * R_SOURCE / (R_LOAD + R_SOURCE)
    return Loop(stages, c_load=1 / (2 * math.pi * r_parallel * TWO_POLE_F2))


def two_pole_margin():
    """Crossing and phase margin of T0 / ((1 + jf/f1) (1 + jf/f2)) in closed form."""
    a = 1 / (TWO_POLE_F1 * TWO_POLE_F2) ** 2
    b = 1 / TWO_POLE_F1 ** 2 + 1 / TWO_POLE_F2 ** 2
    c = 1 - TWO_POLE_T0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(fc / TWO_POLE_F1) + math.atan(fc / TWO_POLE_F2))
    return fc, pm


def test_two_pole_loop_is_what_it_claims():
    loop = two_pole_loop()
    f = np.array([1.0, TWO_POLE_F1, TWO_POLE_F2])
    expected = TWO_POLE_T0 / ((1 + 1j * f / TWO_POLE_F1) * (1 + 1j * f / TWO_POLE_F2))
    assert loop.return_ratio(f) == pytest.approx(expected, rel=1e-9)


@pytest.mark.ngspice
def test_two_pole_return_ratio_and_margin(tmp_path):
    need("ngspice")
    loop = two_pole_loop()
    f, t = measure(loop, tmp_path)

    # Compare the written ratio with the analytic one across the sweep
    for target in (10.0, 1e3, 1e5, 1e6, 1e7, 1e8):
        i = int(np.argmin(np.abs(np.log(f / target))))
        expected = loop.return_ratio(f[i])
        print(f"{f[i]:.4g} Hz: |T| {abs(t[i]):.6g} against {abs(expected):.6g}, "
              f"phase {math.degrees(np.angle(t[i])):.4f} deg against {math.degrees(np.angle(expected)):.4f} deg")
        assert abs(t[i]) == pytest.approx(abs(expected), rel=1e-4)
        assert math.degrees(np.angle(t[i] / expected)) == pytest.approx(0.0, abs=0.01)

    # Check the voltage injection alone would miss, so the loading on both sides counts
    fc, pm = two_pole_margin()
    z_load = R_LOAD / (1 + 2j * math.pi * fc * R_LOAD * loop.c_load)
    forward = loop.return_ratio(fc) * (z_load + R_SOURCE) / z_load
    voltage_only = forward + R_SOURCE / z_load
    assert abs(voltage_only / loop.return_ratio(fc) - 1) > 0.5

    # Compare the margins with the closed form
    figures = post.margin_figures("test", f, t)
    print(f"PM {figures['pm_test_deg']:.3f} deg at {figures['ugf_test_hz']:.5g} Hz, "
          f"closed form {pm:.3f} deg at {fc:.5g} Hz")
    assert figures["pm_test_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["ugf_test_hz"] == pytest.approx(fc, rel=0.01)
    assert figures["crossings_test"] == 1
    assert "gm_test_db" not in figures


# Three crossings, the least margin either below a notch (first) or above a resonant peak (last)
THREE_CROSSINGS = {
    "worst_first": lambda: Loop([parallel_rc("n1", 2e6, 1 / (2 * math.pi * 2e6 * 1e3)),
                                 parallel_rc("n2", 1e4, 1 / (2 * math.pi * 1e4 * 30e6)),
                                 notch("n3", 1e3, depth=30, f0=1e6, q=5)]),
    "worst_last": lambda: Loop([parallel_rc("n1", 2e6, 1 / (2 * math.pi * 2e6 * 1e3)),
                                parallel_rc("n2", 1e3, 0.0),
                                peaking("n3", 1e3, 30e3, f0=10e6, q=5)]),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("case", list(THREE_CROSSINGS))
def test_least_margin_over_three_crossings(tmp_path, case):
    need("ngspice")
    loop = THREE_CROSSINGS[case]()
    analytic = crossing_margins(loop)
    print(case, "analytic:", ", ".join(f"{pm:.2f} deg at {fc:.4g} Hz" for fc, pm in analytic))
    assert len(analytic) == 3
    worst = 0 if case == "worst_first" else 2
    assert min(range(3), key=lambda k: analytic[k][1]) == worst
    assert sorted(pm for _, pm in analytic)[1] - analytic[worst][1] > 20

    # Measure at the bench's density and finer
    for sweep in (SWEEP, FINE_SWEEP):
        f, t = measure(loop, tmp_path / sweep.split()[1], sweep)
        figures = post.margin_figures("test", f, t)
        print(f"{sweep}: PM {figures['pm_test_deg']:.3f} deg at {figures['ugf_test_hz']:.5g} Hz, "
              f"{figures['crossings_test']} crossings")
        assert figures["crossings_test"] == 3
        assert figures["pm_test_deg"] == pytest.approx(analytic[worst][1], abs=0.5)
        assert figures["ugf_test_hz"] == pytest.approx(analytic[worst][0], rel=0.01)


def measure_inside(loop, folder, sweep=SWEEP):
    """Run Tian's probe with its sources inside a subcircuit instance x1, as the pass gate probe has them."""
    text = ("* loop probe inside a subcircuit test\n"
            "{% from 'tian.j2' import tian_runs %}\n"
            "x1 probed\n"
            ".subckt probed\n"
            + loop.netlist()
            + "vgate drv sns dc 0 ac 0\nigate 0 sns dc 0 ac 0\n"
            ".ends\n"
            ".control\nset num_threads=1\n"
            "{{ tian_runs([('t', 'x1.drv', 'x1.sns', 'v.x1.vgate', 'i.x1.igate')], sweep) }}\n"
            "wrdata loop_t.txt t_t\n"
            ".endc\n.end\n")
    spice.run(render.environment().from_string(text).render(sweep=sweep), folder, ())
    return post.read_return_ratio(folder / "loop_t.txt")


@pytest.mark.ngspice
def test_probe_inside_a_subcircuit_reads_the_same_loop(tmp_path):
    need("ngspice")
    loop = two_pole_loop()
    f, t = measure_inside(loop, tmp_path)

    # Compare with the analytic ratio and the closed-form margin
    expected = loop.return_ratio(f)
    worst = float(np.max(np.abs(t / expected - 1)))
    fc, pm = two_pole_margin()
    figures = post.margin_figures("test", f, t)
    print(f"largest relative error {worst:.2e}; PM {figures['pm_test_deg']:.3f} deg against {pm:.3f} deg")
    assert worst < 1e-3
    assert figures["pm_test_deg"] == pytest.approx(pm, abs=0.5)
