"""LDO sizing"""

import concurrent.futures
import math
import os
from dataclasses import dataclass, replace

import numpy as np
import yaml

from . import circuit, model
from . import kit as kitmod
from . import spec as specmod
from .errors import InputError, OutOfTable
from .fileio import write_atomic

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_xhigh_po"

# Every transistor is built of fingers of the tables' width: 2 um, and 10 um for the pass device and
# its sense copy
FINGER = 2e-6
WIDE_FINGER = 10e-6
# The kit's pfet models end at 1 mm of total width an instance, so the pass device is repeated
PASS_FINGERS_PER_INSTANCE = 10
TEMPS = (-40.0, 27.0, 85.0)
# Loads of the sweep: five a decade from the lightest to the heaviest, both ends included
SWEEP_PER_DECADE = 5
# MiM unit of the Cc array (m)
CC_UNIT = 20e-6
# Divider and filter resistor segments: the kit's 0.69 um xhigh_po, and a 0.35 um one for the filter
DIVIDER_W = 0.69e-6
FILTER_W = 0.35e-6
DIVIDER_SEGMENTS = (4, 6)           # Rf1 : Rf2 = 0.4 : 0.6
# Headroom the sizing keeps (V): n1 above the cascode node at VIN min and the heaviest load
N1_HEADROOM = 0.1
# Off current at most this share of the divider current
OFF_SHARE = 0.5
# Soft start: the timing resistor from EN (segments of 100 um) and the timing capacitor in Cc's units, one half
# to VSS and one half to VIN, so that a fast VIN rise moves the timing node by half its step only
SOFT_SEGMENTS = 27
SOFT_CAP_UNITS = 6
# The injector's source resistor limits its current at VIN max and makes it, and so VOUT, follow vc more nearly
# linearly
SOFT_DEGENERATION_L = 16e-6


@dataclass(frozen=True)
class Choice:
    """The sizes the search moves; everything else follows from the rules below."""
    kx: int = 4
    cc_units: int = 20
    cc2_side: float = 10e-6
    pass_fingers: int = 150
    divider_l: float = 20e-6
    l_m3: float = 8e-6
    m3_fingers: int = 8
    l_m4: float = 2e-6
    cb_units: int = 3
    cascode_per_kx: int = 2
    l_cascode: float = 1e-6
    native_fingers: int = 2
    sense_fingers: int = 2
    dynamic_in: int = 2
    dynamic_out: int = 2
    limit_fingers: int = 20


def transistor(model_name, l, fingers, m=1, finger=FINGER):
    return {"model": model_name, "w": finger * fingers, "l": l, "nf": fingers, "m": m}


def document(spec, choice, ibias):
    """The sizing document for one choice."""
    kx = choice.kx
    devices = {
        "M14": transistor(NFET, 4e-6, 1),
        "M9": transistor(NFET, 4e-6, 1, 2),
        "M11": transistor(NFET, 4e-6, 1, 2),
        "M16": transistor(NFET, 0.5e-6, 1, choice.limit_fingers),
        "M1": transistor(NFET, 1e-6, 1, 8),
        "M2": transistor(NFET, 1e-6, 1, 8),
        "M3": transistor(PFET, choice.l_m3, choice.m3_fingers, 2),
        "M7": transistor(PFET, choice.l_m3, choice.m3_fingers, 2 * kx),
        "M4": transistor(PFET, choice.l_m4, 1, 2),
        "M8": transistor(PFET, choice.l_m4, 1, 2 * kx),
        "M5": transistor(NFET, 2e-6, 1, kx),
        "M6": transistor(NFET, 2e-6, 1, kx),
        "M5C": transistor(NFET, choice.l_cascode, 1, choice.cascode_per_kx * kx),
        "M6C": transistor(NFET, choice.l_cascode, 1, choice.cascode_per_kx * kx),
        "M10": transistor(NATIVE, 0.5e-6, 1, choice.native_fingers),
        "M12": transistor(PFET, 1e-6, choice.sense_fingers, finger=WIDE_FINGER),
        "M15": transistor(NFET, 1e-6, 1, choice.dynamic_in),
        "M13": transistor(NFET, 1e-6, 1, choice.dynamic_out),
        "Mp": transistor(PFET, 1e-6, PASS_FINGERS_PER_INSTANCE, choice.pass_fingers // PASS_FINGERS_PER_INSTANCE,
                         finger=WIDE_FINGER),
        "Cc": {"model": MIM, "w": CC_UNIT, "l": CC_UNIT, "m": choice.cc_units},
        "Cc2": {"model": MIM, "w": choice.cc2_side, "l": choice.cc2_side, "m": 1},
        "Cb": {"model": MIM, "w": CC_UNIT, "l": CC_UNIT, "m": choice.cb_units},
        "Cz": {"model": MIM, "w": 30e-6, "l": 30e-6, "m": 1},
        "Rz": {"model": POLY, "w": FILTER_W, "l": 40e-6, "segments": 10},
        "Rf1": {"model": POLY, "w": DIVIDER_W, "l": choice.divider_l, "segments": DIVIDER_SEGMENTS[0]},
        "Rf2": {"model": POLY, "w": DIVIDER_W, "l": choice.divider_l, "segments": DIVIDER_SEGMENTS[1]},
        "MEN1": transistor(NFET, 0.5e-6, 1),
        "MEN2": transistor(NFET, 0.5e-6, 1),
        "MEN3": transistor(NFET, 0.5e-6, 1),
        "MEN4": transistor(PFET, 0.5e-6, 1),
        "MEN5": transistor(PFET, 0.5e-6, 1),
        "MEI1": transistor(PFET, 0.5e-6, 1),
        "MEI2": transistor(NFET, 0.5e-6, 1),
        "Rs": {"model": POLY, "w": FILTER_W, "l": 100e-6, "segments": SOFT_SEGMENTS},
        "Cs": {"model": MIM, "w": CC_UNIT, "l": CC_UNIT, "m": SOFT_CAP_UNITS},
        "Csv": {"model": MIM, "w": CC_UNIT, "l": CC_UNIT, "m": SOFT_CAP_UNITS},
        "MSW": transistor(PFET, 0.5e-6, 1),
        "Rd": {"model": POLY, "w": FILTER_W, "l": SOFT_DEGENERATION_L, "segments": 1},
        "MSI": transistor(PFET, 1e-6, 2),
    }
    return {"block": spec["block"], "kit": spec["kit"], "kx": kx,
            "bias": {"ibias_a": ibias, "i_m4_a": ibias}, "devices": devices}


# ---- conditions ----

def corner_conditions(spec):
    """Every corner of the specification at every temperature: (corner name, temp, Conditions at VIN 0)."""
    out = []
    for c in spec["corners"]:
        for temp in TEMPS:
            out.append((c["name"], temp, circuit.Conditions(
                process=c["process"], temp_c=temp, vin=0.0, ibias_scale=c["ibias_scale"],
                res_corner=c.get("res", "nom"), cap_corner=c.get("cap", "nom"))))
    return out


def at_vin(cond, vin):
    return replace(cond, vin=vin)


def vin_values(spec):
    low, high = spec["input"]["min_v"], spec["input"]["max_v"]
    return (low, round((low + high) / 2, 6), high)


def sweep_loads(spec):
    low, high = spec["load"]["min_a"], spec["load"]["max_a"]
    count = int(math.ceil(SWEEP_PER_DECADE * math.log10(high / low))) + 1
    return tuple(float(f"{x:.6g}") for x in np.logspace(math.log10(low), math.log10(high), count))


# ---- worker for the process pool ----

_WORKER = {}


def _evaluate(job):
    """One operating point and its loop parameters; runs in a pool worker."""
    key, sizing, spec, folder, cond, load = job
    tables = _WORKER.get(folder)
    if tables is None:
        tables = _WORKER[folder] = circuit.Tables(folder, kit=sizing["kit"])
    ldo = circuit.Ldo(sizing, tables, spec)
    try:
        op = ldo.operating_point(cond, load)
        return key, op, ldo.loop_parameters(op), ""
    except (ValueError, OutOfTable) as e:
        return key, None, None, str(e)


def evaluate_all(jobs, workers):
    """Results by key, in a fixed order whatever the pool's."""
    if workers <= 1:
        results = [_evaluate(job) for job in jobs]
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(_evaluate, jobs, chunksize=max(1, len(jobs) // (4 * workers))))
    return {key: (op, lp, error) for key, op, lp, error in results}


# ---- rules ----

class Refused(Exception):
    """A sizing rule no candidate meets; the message names the figure."""


def pass_off_current(ldo, spec, cond):
    """The pass device's current with its gate at VIN, at VIN max and VOUT (A)."""
    mp = ldo.transistor("Mp", cond)
    return mp.current(0.0, spec["input"]["max_v"] - spec["output"]["v"])


def worst_corner(spec):
    """The corner of highest IBIAS scale at its hottest temperature: the quiescent budget's worst case."""
    hottest = max(TEMPS)
    candidates = [(c, t, cond) for c, t, cond in corner_conditions(spec) if t == hottest]
    return max(candidates, key=lambda item: item[2].ibias_scale)


def divider_length(spec, sizing, tables, report):
    """Longest divider segment (0.1 um steps) whose current at the worst corner is at least the pass
    device's off current over OFF_SHARE. ngspice applies the kit resistor's temperature coefficients to its
    heads only, not to its body, so the segment is taken at 25 C, which gives the higher resistance and the
    lower current."""
    name, temp, cond = worst_corner(spec)
    cond = at_vin(cond, spec["input"]["max_v"])
    ldo = circuit.Ldo(sizing, tables, spec)
    off = pass_off_current(ldo, spec, cond)
    segments = sum(DIVIDER_SEGMENTS)
    need = off / OFF_SHARE
    r_max = spec["output"]["v"] / need
    for tenths in range(2000, 20, -1):
        l = tenths * 1e-7
        r = segments * kitmod.xhigh_po_resistance(sizing["kit"], DIVIDER_W, l, cond.res_corner, 25.0)
        if r <= r_max:
            report(f"  divider: {segments} segments of {l * 1e6:.1f} um, {r / 1e3:.0f} kohm at {name} "
                   f"{temp:g} C; pass off current {off * 1e6:.3f} uA, at most {OFF_SHARE:g} of "
                   f"{spec['output']['v'] / r * 1e6:.3f} uA")
            return l, off, spec["output"]["v"] / r
    raise Refused(f"pass off current {off * 1e6:.3f} uA at {name} {temp:g} C: no divider segment carries "
                  f"{need * 1e6:.3f} uA")


def quiescent(spec, sizing, tables):
    """Iq at no load at the worst corner and VIN max (A), the operating point of it."""
    name, temp, cond = worst_corner(spec)
    cond = at_vin(cond, spec["input"]["max_v"])
    op = circuit.Ldo(sizing, tables, spec).operating_point(cond, 0.0)
    return op.iq, op, f"{name} {temp:g} C, VIN {cond.vin:g} V"


def check_budget(spec, sizing, tables, report):
    limit = spec["limits"]["iq"]["max"] * 1e-6
    iq, op, where = quiescent(spec, sizing, tables)
    ldo = circuit.Ldo(sizing, tables, spec)
    off = pass_off_current(ldo, spec, op.conditions)
    divider = op.currents["divider"]
    report(f"  Iq at no load, {where}: {iq * 1e6:.2f} uA (limit {limit * 1e6:g} uA); divider "
           f"{divider * 1e6:.2f} uA, pass off current {off * 1e6:.3f} uA")
    if iq > limit:
        raise Refused(f"Iq {iq * 1e6:.2f} uA at {where} over the {limit * 1e6:g} uA limit")
    if off > OFF_SHARE * divider:
        raise Refused(f"pass off current {off * 1e6:.3f} uA at {where} over {OFF_SHARE:g} of the divider's "
                      f"{divider * 1e6:.3f} uA")
    return iq, off, divider


def headroom(spec, sizing, tables, corners):
    """At VIN min and the heaviest load, at each corner given: n1 above the cascode node (V), and VOUT
    there against VOUT at VIN max (V). Raises Refused when the amplifier is out of reach."""
    ldo = circuit.Ldo(sizing, tables, spec)
    out = []
    for name, temp, cond in corners:
        load = spec["load"]["max_a"]
        try:
            low = ldo.operating_point(at_vin(cond, spec["input"]["min_v"]), load)
            high = ldo.operating_point(at_vin(cond, spec["input"]["max_v"]), load)
        except (ValueError, OutOfTable) as e:
            return None, f"{name} {temp:g} C: {e}"
        out.append((name, temp, low.nodes["n1"] - low.nodes["n6"], low.vout - high.vout))
    return out, ""


def buffer_folds(spec, sizing, tables, corners):
    """The first corner and VIN where n1(ng) stops rising over the pass gate's range, or None. There the
    dynamic bias's positive feedback has a loop gain above 1, and the buffer has two states."""
    ldo = circuit.Ldo(sizing, tables, spec)
    for name, temp, cond in corners:
        for vin in (spec["input"]["min_v"], spec["input"]["max_v"]):
            c = at_vin(cond, vin)
            _, vgs_bias = ldo.bias(c)
            previous = -math.inf
            for ng in np.arange(0.1, vin - 0.05, 0.02):
                sink = ldo.buffer_sink(c, float(ng), vgs_bias)[0]
                n1 = ldo.follower_gate(c, float(ng), sink)
                if n1 <= previous:
                    return f"{name} {temp:g} C, VIN {vin:g} V, ng {ng:.2f} V"
                previous = n1
    return None


def line_regulation(spec, sizing, tables, corners):
    """abs(VOUT(VIN max) - VOUT(VIN min)) / (VIN max - VIN min) at the lightest and heaviest load, the
    worst over the corners given: (figure in V/V, where), or (inf, reason) when a point does not
    regulate."""
    ldo = circuit.Ldo(sizing, tables, spec)
    low, high = spec["input"]["min_v"], spec["input"]["max_v"]
    worst = (0.0, "")
    for name, temp, cond in corners:
        for load in (spec["load"]["min_a"], spec["load"]["max_a"]):
            try:
                a = ldo.operating_point(at_vin(cond, low), load).vout
                b = ldo.operating_point(at_vin(cond, high), load).vout
            except (ValueError, OutOfTable) as e:
                return math.inf, f"{name} {temp:g} C, {load * 1e3:g} mA: {e}"
            figure = abs(b - a) / (high - low)
            if figure > worst[0]:
                worst = (figure, f"{name} {temp:g} C, {load * 1e3:g} mA")
    return worst


# ---- search ----

def loop_margins(lp, f):
    return model.phase_margin(f, model.loop_gain(lp, 2j * math.pi * f))


def robust_margins(lp, f):
    """The margins at the least PM over the loop gain as modelled and scaled by GAIN_ERROR_DB either way.
    A loop whose gain hovers near unity past its first crossing changes its crossings with a dB of error,
    and the model and the testbench differ by about that much near the pair of eq. (10)."""
    t = model.loop_gain(lp, 2j * math.pi * f)
    scale = 10 ** (GAIN_ERROR_DB / 20)
    return min((model.phase_margin(f, t * g) for g in (1.0, 1 / scale, scale)), key=lambda m: m.pm_deg)


def sweep_jobs(sizing, spec, folder, corners, vins, loads):
    return [((name, temp, vin, load), sizing, spec, folder, at_vin(cond, vin), load)
            for name, temp, cond in corners for vin in vins for load in loads]


def with_capacitors(ldo, op, lp):
    """A point's loop parameters with the capacitors of another sizing at the point's R/C corner."""
    cond = op.conditions
    return replace(lp, cc=ldo.mim("Cc", cond), cc2=ldo.mim("Cc2", cond), cb=ldo.mim("Cb", cond))


def least_margin(results, sizing, spec, f):
    """The least PM over every point, with the capacitors of this sizing set into each point's loop
    parameters: (pm, key, margins)."""
    worst = (math.inf, None, None)
    ldo = circuit.Ldo(sizing, None, spec)
    for key, (op, lp, error) in results.items():
        if lp is None:
            return -math.inf, key, error
        try:
            m = robust_margins(with_capacitors(ldo, op, lp), f)
        except ValueError as e:
            return -math.inf, key, str(e)
        if m.pm_deg < worst[0]:
            worst = (m.pm_deg, key, m)
    return worst


def least_damping(results, sizing, spec):
    """The least damping of a closed-loop pole pair over every point, with the capacitors of this sizing
    set into each point's loop parameters: (zeta, key)."""
    worst = (math.inf, None)
    ldo = circuit.Ldo(sizing, None, spec)
    for key, (op, lp, error) in results.items():
        if lp is None:
            return -math.inf, key
        zeta, _ = model.closed_loop_damping(with_capacitors(ldo, op, lp))
        if zeta < worst[0]:
            worst = (zeta, key)
    return worst


def choose_compensation(spec, choice, ibias, folder, workers, report):
    """Kx, M3's fingers, Cc, Cc2 and Cb by the model's least PM over the load sweep at every corner,
    temperature and VIN end, past PM_TARGET_DEG by the least damping of a closed-loop pair over the same
    points, and past ZETA_TARGET too by the line regulation of the tables. The operating points do not
    depend on the capacitors, so they are found once for each Kx and M3. Returns the choice, its least PM
    and damping, and where each lies."""
    tables = circuit.Tables(folder, kit=spec["kit"])
    corners = corner_conditions(spec)
    vins = (spec["input"]["min_v"], spec["input"]["max_v"])
    loads = sweep_loads(spec)
    f = model.frequencies(1.0, 1e8, 20)
    best = None
    for kx, fingers in ((kx, fingers) for kx in KX_CHOICES for fingers in M3_FINGERS):
        base = replace(choice, kx=kx, m3_fingers=fingers)
        name = f"Kx {kx}, M3 {fingers} fingers"
        sizing = document(spec, base, ibias)
        results = evaluate_all(sweep_jobs(sizing, spec, folder, corners, vins, loads), workers)
        failed = [(k, e) for k, (op, lp, e) in results.items() if lp is None]
        if failed:
            key, error = failed[0]
            report(f"  {name}: {len(failed)} points do not regulate, first {key}: {error}")
            continue
        line, _ = line_regulation(spec, sizing, tables, corners)
        for units, side, units_b in ((u, s, b) for u in CC_UNITS for s in CC2_SIDES for b in CB_UNITS):
            candidate = replace(base, cc_units=units, cc2_side=side, cb_units=units_b)
            sized = document(spec, candidate, ibias)
            pm, key, margins = least_margin(results, sized, spec, f)
            zeta, zeta_key = least_damping(results, sized, spec)
            area = (units + units_b) * CC_UNIT ** 2 + side ** 2
            # Past both targets, take the better line regulation, then the smaller MiM
            rank = (round(min(pm, PM_TARGET_DEG), 1), round(min(zeta, ZETA_TARGET), 3), -round(line * 1e3, 2),
                    -area, round(pm, 1))
            if best is None or rank > best[0]:
                best = (rank, candidate, pm, key, zeta, zeta_key)
        chosen = best[1]
        report(f"  {name}: line {line * 1e3:.2f} mV/V; best so far Kx {chosen.kx}, M3 {chosen.m3_fingers} "
               f"fingers, {chosen.cc_units} Cc units, Cc2 {chosen.cc2_side * 1e6:g} um, {chosen.cb_units} Cb units, "
               f"least PM {best[2]:.1f} deg at {best[3]}, least zeta {best[4]:.3f} at {best[5]}")
    if best is None:
        raise Refused("no Kx regulates at every corner of the load sweep")
    return best[1], best[2], best[3], best[4], best[5]


KX_CHOICES = (2, 4)
M3_FINGERS = (4, 8)
CC_UNITS = (6, 9, 12, 16, 20, 25, 30, 35, 40)
# Cc2 from 7 um up: below it the test cell's own capacitance at n1 swamps (1 + Kx) Cc2. Above 10 um the
# closed-loop pair at some hundred uA is damped less at every Cc and Cb tried.
CC2_SIDES = (7e-6, 10e-6)
# Cb in units of Cc's 20 um square
CB_UNITS = (4, 8, 12, 16, 20)
# Loop-gain error either way that the least PM must survive, and the PM that suffices with it
GAIN_ERROR_DB = 3.0
PM_TARGET_DEG = 55.0
# Least damping of the closed-loop pairs that suffices, above the 0.42 of a 45 deg two-pole loop because the
# testbench's ringing reads less damped than the model
ZETA_TARGET = 0.5


def choose_pass(spec, choice, ibias, tables, report):
    """The narrowest pass device (ten-finger steps) that keeps n1 N1_HEADROOM above the cascode node at
    VIN min and the heaviest load at every ss temperature, with the divider sized for its off current."""
    slow = [c for c in corner_conditions(spec) if c[2].process == "ss"]
    for fingers in range(80, 301, 10):
        candidate = replace(choice, pass_fingers=fingers)
        sizing = document(spec, candidate, ibias)
        length, _, _ = divider_length(spec, sizing, tables, lambda *_: None)
        candidate = replace(candidate, divider_l=length)
        sizing = document(spec, candidate, ibias)
        rows, error = headroom(spec, sizing, tables, slow)
        if rows is None:
            continue
        least = min(rows, key=lambda r: r[2])
        if least[2] >= N1_HEADROOM:
            report(f"  pass device: {fingers} fingers of {WIDE_FINGER * 1e6:g} um, L 1 um; n1 - n6 at "
                   f"VIN {spec['input']['min_v']:g} V, {spec['load']['max_a'] * 1e3:g} mA: least "
                   f"{least[2] * 1e3:.0f} mV ({least[0]} {least[1]:g} C)")
            divider_length(spec, sizing, tables, report)
            return candidate, rows
    raise Refused(f"n1 {N1_HEADROOM * 1e3:g} mV above the cascode node at VIN {spec['input']['min_v']:g} V "
                  f"and {spec['load']['max_a'] * 1e3:g} mA: no pass device up to 3,000 um holds it at ss")


# ---- predictions ----

def point_figures(ldo, op, lp, f):
    """The model's figures at one operating point."""
    m = loop_margins(lp, f)
    zeta, f_pair = model.closed_loop_damping(lp)
    poles = model.open_loop_poles(lp)
    cond = op.conditions
    ceq = model.ceq_effective(lp.kx, lp.cc2, lp.gm4, 1e3, lp.cx + lp.cb) + lp.c1
    out = {
        "pm_deg": m.pm_deg, "gm_db": m.gm_db if math.isfinite(m.gm_db) else None, "crossings": m.crossings,
        "ugf_hz": m.ugf_hz, "p1_hz": abs(poles[0]) / (2 * math.pi), "p2_hz": abs(poles[1]) / (2 * math.pi),
        "zero_hz": lp.gm3 / (2 * math.pi * lp.cc), "zeta": zeta, "f_pair_hz": f_pair,
        "zeta_eq11": model.damping(lp.gm3, lp.c1_total, lp.cl, lp.kx, lp.gmp, lp.cc),
        "ceq_pf": ceq * 1e12, "k": lp.k,
        "vout_v": op.vout, "n1_v": op.nodes["n1"], "ng_v": op.nodes["ng"],
    }
    printed = model.loop_gain_printed(lp, 2j * math.pi * f)
    try:
        out["pm_eq6_deg"] = model.phase_margin(f, printed).pm_deg
    except ValueError:
        out["pm_eq6_deg"] = None
    return out


def sweep_figures(points, f):
    """The least PM over a load sweep and the load where it lies, the most unity crossings, and the
    least-damped closed-loop pair with its load. points maps each load (A) to its loop parameters."""
    if not points:
        raise ValueError("sweep_figures: no load")
    pm = (math.inf, None)
    zeta = (math.inf, None, math.nan)
    crossings = 0
    for load in sorted(points):
        m = loop_margins(points[load], f)
        pair = model.closed_loop_damping(points[load])
        if m.pm_deg < pm[0]:
            pm = (m.pm_deg, load)
        if pair[0] < zeta[0]:
            zeta = (pair[0], load, pair[1])
        crossings = max(crossings, m.crossings)
    return {"pm_min_deg": pm[0], "at_load_a": pm[1], "crossings_max": crossings, "zeta_min": zeta[0],
            "zeta_at_load_a": zeta[1], "f_pair_hz": zeta[2], "loads": len(points)}


def predictions(spec, sizing, folder, workers, report):
    """Per corner, temperature and VIN: the figures at both load ends and the least PM over the sweep."""
    corners = corner_conditions(spec)
    vins = vin_values(spec)
    loads = sweep_loads(spec)
    results = evaluate_all(sweep_jobs(sizing, spec, folder, corners, vins, loads), workers)
    f = model.frequencies(0.1, 1e9, 50)
    table = {}
    for name, temp, cond in corners:
        for vin in vins:
            where = f"{name} {temp:g} C, VIN {vin:g} V"
            points = {}
            for load in loads:
                op, lp, error = results[(name, temp, vin, load)]
                if lp is None:
                    raise Refused(f"no operating point at {where}, {load * 1e6:g} uA: {error}")
                points[load] = (op, lp)
            ends = {}
            for label, load in (("light", loads[0]), ("heavy", loads[-1])):
                op, lp = points[load]
                ends[label] = point_figures(None, op, lp, f)
            sweep = sweep_figures({load: lp for load, (op, lp) in points.items()}, f)
            table[f"{name}_{temp_tag(temp)}_{vin:g}"] = {
                "corner": name, "temp_c": temp, "vin_v": vin, "light": ends["light"], "heavy": ends["heavy"],
                "sweep": sweep}
            report(f"  {where}: PM {ends['light']['pm_deg']:.1f} deg at {loads[0] * 1e6:g} uA, "
                   f"{ends['heavy']['pm_deg']:.1f} deg at {loads[-1] * 1e3:g} mA, least "
                   f"{sweep['pm_min_deg']:.1f} deg at {sweep['at_load_a'] * 1e6:.3g} uA; least zeta "
                   f"{sweep['zeta_min']:.3f} at {sweep['zeta_at_load_a'] * 1e6:.3g} uA, "
                   f"{sweep['f_pair_hz'] * 1e-3:.3g} kHz")
    return table


def temp_tag(temp):
    t = int(round(temp))
    return f"m{-t}" if t < 0 else str(t)


# ---- the whole sizing ----

IBIAS = 0.3e-6


def size(spec_path, folder, workers=None, report=print):
    """Size the LDO of a specification from the tables in folder; returns the sizing document."""
    spec = specmod.load(spec_path)
    workers = workers or os.cpu_count() or 1
    tables = circuit.Tables(folder, kit=spec["kit"])
    choice = Choice()

    report(f"sizing {spec['block']} on {spec['kit']} from {spec_path}, tables in {folder}")
    report("pass device and divider")
    choice, rows = choose_pass(spec, choice, IBIAS, tables, report)
    sizing = document(spec, choice, IBIAS)

    report("quiescent budget")
    iq, off, divider = check_budget(spec, sizing, tables, report)

    report("buffer")
    fold = buffer_folds(spec, sizing, tables, corner_conditions(spec))
    if fold:
        raise Refused(f"the buffer's dynamic bias folds (two states) at {fold}")
    report("  n1 rises with ng at every corner, temperature and VIN end: no fold")

    report("compensation")
    choice, pm, where, zeta, zeta_where = choose_compensation(spec, choice, IBIAS, folder, workers, report)
    sizing = document(spec, choice, IBIAS)

    report("line regulation (tables)")
    line, line_where = line_regulation(spec, sizing, tables, corner_conditions(spec))
    report(f"  worst {line * 1e3:.2f} mV/V at {line_where} (limit {spec['limits']['line_reg']['max']:g} mV/V)")

    report("predictions")
    table = predictions(spec, sizing, folder, workers, report)

    # the capacitor multiplier's operating point for its test cell: n1 at tt, 27 C, the middle VIN
    nominal = [c for c in corner_conditions(spec) if c[2].process == "tt" and c[1] == 27.0][0][2]
    op = circuit.Ldo(sizing, tables, spec).operating_point(at_vin(nominal, vin_values(spec)[1]),
                                                            spec["load"]["min_a"])
    sizing["operating_point"] = {"n1_below_vin_v": round(op.conditions.vin - op.nodes["n1"], 3)}

    # the paper's eq. (12) and the MiM saved, at tt, 27 C, the middle VIN and the heaviest load
    ldo = circuit.Ldo(sizing, tables, spec)
    heavy = ldo.operating_point(at_vin(nominal, vin_values(spec)[1]), spec["load"]["max_a"])
    lp = ldo.loop_parameters(heavy)
    cc12 = model.cc_for_damping(lp.gm3, lp.c1_total, lp.cl, lp.kx, lp.gmp)
    ca, _ = kitmod.mim_parameters(spec["kit"], "nom")
    saved = model.mim_area_saved(lp.kx, lp.cc, lp.cc2, ca)
    report(f"  eq. (12) at tt, 27 C, {spec['load']['max_a'] * 1e3:g} mA: Cc {cc12 * 1e12:.2f} pF for zeta "
           f"0.707; chosen Cc {lp.cc * 1e12:.2f} pF by the least PM over the sweep")
    report(f"  MiM saved against plain Miller capacitors of equal effect: {saved * 1e12:.0f} um2")
    report(f"  {model.PAPER_CONTEXT}")

    sizing["figures"] = {
        "iq_worst_a": iq, "pass_off_a": off, "divider_a": divider,
        "line_reg_worst_v_per_v": line, "line_reg_worst_at": line_where,
        "least_pm_search_deg": pm, "least_pm_search_at": " ".join(str(x) for x in where),
        "least_zeta_search": zeta, "least_zeta_search_at": " ".join(str(x) for x in zeta_where),
        "cc_eq12_f": cc12, "mim_area_saved_m2": saved,
        "headroom_v": {f"{n}_{temp_tag(t)}": h for n, t, h, _ in rows},
        "vout_step_max_load_v": {f"{n}_{temp_tag(t)}": d for n, t, _, d in rows},
        "disabled_pass_leakage_a": off,
    }
    sizing["predictions"] = table
    return sizing


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {k: _rounded(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(v) for v in value]
    if isinstance(value, (np.floating,)):
        return float(f"{float(value):.6g}")
    if isinstance(value, (np.integer,)):
        return int(value)
    return value


def dump(sizing, spec_path, folder):
    head = (f"# generated by arimul size from {spec_path} and the gm/ID tables in {folder}; "
            "edit those, not this file\n")
    return head + yaml.safe_dump(_rounded(sizing), sort_keys=False, default_flow_style=None, width=110)


def write(sizing, path, spec_path, folder):
    write_atomic(path, dump(sizing, spec_path, folder))


def named_conditions(spec, corner, temp, vin):
    """Conditions at a corner of the specification, by name, at a temperature of the tables."""
    named = {c["name"]: c for c in spec["corners"]}
    if corner not in named:
        raise InputError("corner", "corner", f"'{corner}' is not a corner of the specification "
                                             f"({', '.join(named)})")
    if round(temp) not in [round(t) for t in TEMPS]:
        raise InputError("temp", "temp", f"{temp:g} C has no table; the tables hold "
                                         f"{', '.join(f'{t:g}' for t in TEMPS)} C")
    c = named[corner]
    return circuit.Conditions(process=c["process"], temp_c=float(temp), vin=float(vin),
                              ibias_scale=c["ibias_scale"], res_corner=c.get("res", "nom"),
                              cap_corner=c.get("cap", "nom"))


def point_prediction(spec, sizing, folder, corner, temp, vin, load):
    """The model's figures at one condition of a sizing: a corner of the specification by name."""
    cond = named_conditions(spec, corner, temp, vin)
    ldo = circuit.Ldo(sizing, circuit.Tables(folder, kit=sizing["kit"]), spec)
    try:
        op = ldo.operating_point(cond, float(load))
    except ValueError as e:
        raise Refused(f"no operating point at {cond.name}, {load:g} A: {e}") from None
    return point_figures(None, op, ldo.loop_parameters(op), model.frequencies(0.1, 1e9, 50))


def sweep_prediction(spec, sizing, folder, corner, temp, vin):
    """The model's figures over the load sweep at one condition: the sweep's summary and each load's
    figures, lightest first."""
    cond = named_conditions(spec, corner, temp, vin)
    ldo = circuit.Ldo(sizing, circuit.Tables(folder, kit=sizing["kit"]), spec)
    f = model.frequencies(0.1, 1e9, 50)
    points, each = {}, []
    for load in sweep_loads(spec):
        try:
            op = ldo.operating_point(cond, load)
        except ValueError as e:
            raise Refused(f"no operating point at {cond.name}, {load:g} A: {e}") from None
        points[load] = ldo.loop_parameters(op)
        each.append((load, point_figures(None, op, points[load], f)))
    return sweep_figures(points, f), each
