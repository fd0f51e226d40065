"""Output ringing measure."""

import math
from dataclasses import dataclass

import numpy as np

from .spice import read_wrdata


def files(damp_count=1):
    """The waveform files that the ringing testbench writes by tag: 10 uA, each load of least predicted
    damping (damp, damp2, ...) and 5 mA."""
    tags = ["light"] + ["damp" + (str(i + 1) if i else "") for i in range(damp_count)] + ["heavy"]
    return {tag: f"ringing_{tag}.txt" for tag in tags}


MIN_POINTS = 5
# Read a second extremum under 2 % of the first as none, so that settling wiggles near the final value give 0
# rather than a ratio. The 45 deg limit is more than ten times higher.
FLOOR = 0.02
# wrdata writes nine significant digits, so a deviation of a few units in the last digit is rounding, not a step
RESOLUTION = 1e-7
START_TOLERANCE = 1e-9
# The settled value (the last sample) must be known to 2 % of the first extremum, as the floor, judged from
# the motion of the last quarter of the window. An error of that size moves the ratio by about as much.
TAIL = 0.25
SETTLE = 0.02


@dataclass(frozen=True)
class Ringing:
    """Ratio of the second extremum to the first, with both as deviations (V) from the settled value.
    The second is None when it is missing or under the floor."""
    ratio: float
    settled_v: float
    first_s: float
    first_v: float
    second_s: float | None = None
    second_v: float | None = None


def ringing_ratio(t, v):
    """The ringing of a step response v(t) whose window starts at the step."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    # Refuse data that cannot hold a step
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be one-dimensional and of one length, not {t.shape} and {v.shape}")
    if len(t) < MIN_POINTS:
        raise ValueError(f"{len(t)} points, too few for a step response")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a time or value is not finite")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0)) + 1
        raise ValueError(f"times do not ascend at point {index} ({t[index]:g} s after {t[index - 1]:g} s)")
    if abs(t[0]) > START_TOLERANCE * (t[-1] - t[0]):
        raise ValueError(f"the window starts at {t[0]:g} s, not at the step at 0 s")

    # Find the way the output first moves: where it first gets half-way to its farthest from the start
    settled = float(v[-1])
    deviation = v - settled
    travel = v - v[0]
    reach = np.max(np.abs(travel))
    if reach <= RESOLUTION * np.max(np.abs(v)):
        raise ValueError(f"no deviation from {v[0]:g}: the waveform is flat, so the step never happened")
    sign = math.copysign(1.0, travel[int(np.argmax(np.abs(travel) >= 0.5 * reach))])

    # Take the farthest excursion past the settled value that way as the first extremum. A load step also
    # moves the settled value, and that shift can exceed the excursion, so the start is not an extremum.
    first = int(np.argmax(sign * deviation))
    peak = sign * deviation[first]

    # Refuse a window whose end still moves, because its last sample is then no settled value. Carry the
    # tail's motion back to the first extremum at its own rate, since a slow drift shifts the whole response.
    # A response that passes the settled value by less than the floor of its travel is held to the travel.
    excursion = peak > FLOOR * reach
    scale = peak if excursion else reach
    tail = t >= t[-1] - TAIL * (t[-1] - t[0])
    drift = np.max(np.abs(deviation[tail]))
    error = drift * max(1.0, (t[-1] - t[first]) / (TAIL * (t[-1] - t[0])))
    if error > SETTLE * scale:
        raise ValueError(f"not settled: the last {TAIL:.0%} of the window moves {drift:.3g} V, {error:.3g} V at "
                         f"the first extremum's time, over {SETTLE:.0%} of its {scale:.3g} V")
    found = Ringing(ratio=0.0, settled_v=settled, first_s=float(t[first]), first_v=float(deviation[first]))

    # Read an excursion under the floor of the travel as none, because rounding wiggles about a level that
    # the output approaches from one side would otherwise give a ratio near 1
    if not excursion:
        return found

    # Find the lobe of opposite sign between the next two zero crossings
    opposite = np.nonzero(sign * deviation[first:] < 0)[0]
    if opposite.size == 0:
        return found
    start = first + int(opposite[0])
    back = np.nonzero(sign * deviation[start:] > 0)[0]
    stop = start + int(back[0]) if back.size else len(deviation)
    second = start + int(np.argmax(-sign * deviation[start:stop]))

    # Compare it with the first
    ratio = abs(deviation[second]) / peak
    if ratio < FLOOR:
        return found
    return Ringing(ratio=float(ratio), settled_v=settled, first_s=found.first_s, first_v=found.first_v,
                   second_s=float(t[second]), second_v=float(deviation[second]))


def margin_deg(zeta):
    """Phase margin of the two-pole loop T = wn^2 / (s (s + 2 zeta wn)) under unity feedback."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def damping_for_margin(pm_deg):
    """The damping factor zeta of the two-pole loop whose phase margin is pm_deg."""
    if not 0 < pm_deg < 90:
        raise ValueError(f"phase margin {pm_deg!r} deg is outside 0 to 90 deg")

    # Bracket the margin, which rises with zeta towards 90 deg
    low, high = 0.0, 1.0
    for _ in range(64):
        if margin_deg(high) >= pm_deg:
            break
        low, high = high, 2 * high
    else:
        raise ValueError(f"phase margin {pm_deg!r} deg is too close to 90 deg to solve")

    # Bisect it
    for _ in range(200):
        middle = 0.5 * (low + high)
        if margin_deg(middle) < pm_deg:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def limit_for_margin(pm_deg):
    """The ringing ratio of the two-pole loop whose phase margin is pm_deg, 0 when it does not overshoot."""
    zeta = damping_for_margin(pm_deg)
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def read_waveform(path):
    """Times (s) and values from an ngspice wrdata file of one real vector (columns: time, value).
    A missing, short, garbled or non-finite file is an error."""
    data = np.array(read_wrdata(path, ("time", "value"), MIN_POINTS, "a step response"))
    return data[:, 0], data[:, 1]
