"""Start-up measure."""

import math
from dataclasses import dataclass

import numpy as np

from .spice import SimulationError, read_wrdata

EVENTS = ("en", "store", "ramp")
LOADS = ("light", "heavy")
TAGS = tuple(f"{event}_{load}" for event in EVENTS for load in LOADS)
COLUMNS = ("time", "vout", "time", "vin", "time", "iin")
MIN_POINTS = 5
# Let the data miss either end of the window by a part in 1e8 of its time, because wrdata writes nine
# significant digits
EDGE_TOLERANCE = 1e-8


def files():
    """The waveform files that the start-up testbench writes, by tag."""
    return {tag: f"startup_{tag}.txt" for tag in TAGS}


@dataclass(frozen=True)
class Response:
    """VOUT's greatest excursion above its settled value (V) and the time from the event until it last
    enters the band about that value (s)."""
    overshoot_v: float
    settle_s: float


def window(t, values, event_s, window_s):
    """Times and values from event_s to event_s + window_s, with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)

    # Refuse data that cannot cover a window
    if t.ndim != 1 or t.shape != values.shape:
        raise ValueError(f"time and value must be one-dimensional and of one length, not {t.shape} and "
                         f"{values.shape}")
    if not (math.isfinite(event_s) and math.isfinite(window_s) and window_s > 0):
        raise ValueError(f"window of {window_s!r} s from {event_s!r} s is not a positive, finite span")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("a time or value is not finite")
    if len(t) > 1 and np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0)) + 1
        raise ValueError(f"times do not ascend at point {index} ({t[index]:.9g} s after {t[index - 1]:.9g} s)")

    # Check that the data cover it
    end_s = event_s + window_s
    slack = EDGE_TOLERANCE * max(abs(event_s), abs(end_s))
    if len(t) == 0 or t[0] > event_s + slack or t[-1] < end_s - slack:
        span = f"{t[0]:.9g} s to {t[-1]:.9g} s" if len(t) else "no data"
        raise ValueError(f"the data ({span}) do not cover the window from {event_s:.9g} s to {end_s:.9g} s")
    start, stop = max(event_s, t[0]), min(end_s, t[-1])
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"{np.count_nonzero(inside)} points in the window from {event_s:g} s to {end_s:g} s, "
                         f"too few for a response")

    # Add the ends
    middle = (t > start) & (t < stop)
    times = np.concatenate([[start], t[middle], [stop]])
    return times, np.interp(times, t, values)


def response(t, vout, settled_v, event_s, window_s, band=0.01):
    """Overshoot and settling of VOUT over the window after an event, about its settled value."""
    if not (math.isfinite(settled_v) and settled_v > 0):
        raise ValueError(f"settled value {settled_v!r} V is not positive and finite")
    if not 0 < band < 1:
        raise ValueError(f"band {band!r} is not a fraction between 0 and 1")

    # Measure the overshoot
    times, values = window(t, vout, event_s, window_s)
    deviation = values - settled_v
    overshoot = max(0.0, float(np.max(deviation)))

    # Refuse a run that ends outside the band, because its last exit is not known
    limit = band * settled_v
    outside = np.abs(deviation) > limit
    if outside[-1]:
        raise ValueError(f"not settled: VOUT is {values[-1]:.6g} V at {times[-1]:g} s, outside "
                         f"{settled_v:.6g} V +/- {band:.0%}")
    if not np.any(outside):
        return Response(overshoot_v=overshoot, settle_s=0.0)

    # Find where VOUT last crosses into the band
    last = int(np.nonzero(outside)[0][-1])
    edge = math.copysign(limit, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    crossing_s = times[last] + fraction * (times[last + 1] - times[last])
    return Response(overshoot_v=overshoot, settle_s=float(crossing_s - event_s))


def peak_current_a(t, iin, event_s, window_s):
    """The greatest input current (A) over the window after an event."""
    _, values = window(t, iin, event_s, window_s)
    return float(np.max(values))


def sag_v(t, vin, event_s, window_s):
    """How far VIN falls below its value at the event over the window (V), 0 when it never falls."""
    _, values = window(t, vin, event_s, window_s)
    return max(0.0, float(values[0] - np.min(values)))


def read_waveforms(path):
    """Times (s), VOUT, VIN (V) and the input current (A) from the wrdata file of one start-up tag. A
    missing, short, garbled or non-finite file is an error, as is one whose time columns differ."""
    data = np.array(read_wrdata(path, COLUMNS, MIN_POINTS, "a start-up response"))

    # Refuse a file whose time columns differ
    t = data[:, 0]
    for column in (2, 4):
        differ = np.nonzero(data[:, column] != t)[0]
        if differ.size:
            row = int(differ[0])
            raise SimulationError(f"{path}: row {row + 1}: time columns differ ({t[row]:.9g} s and "
                                  f"{data[row, column]:.9g} s)")
    return t, data[:, 1], data[:, 3], data[:, 5]
