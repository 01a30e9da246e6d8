import numpy as np

from model.board import FSW

# a clock edge is a breakpoint, so the window's ends fall on it to well within this
PHASE_TOLERANCE = 1e-12
# a deck may keep a few points before the first edge, because a start time computed in its control language can land
# a rounding step past the edge
LEAD = 10e-9


def whole_cycles(time, period=1 / FSW, start=None):
    """Index of the first point on a clock edge at or after start (default: the table's start), and the number of
    whole cycles from there to the table's end, which must fall on an edge too."""
    if time.size < 2:
        raise ValueError("the table has fewer than two points")
    reference = time[0] if start is None else start
    edge = np.ceil((reference - PHASE_TOLERANCE) / period) * period
    first = np.flatnonzero(np.abs(time - edge) <= PHASE_TOLERANCE)
    if edge - reference > LEAD or first.size == 0:
        raise ValueError(f"the table has no point on a clock edge at {reference * 1e6:.9g} us")
    span = time[-1] - time[first[0]]
    cycles = round(span / period)
    if cycles < 1 or abs(span - cycles * period) > PHASE_TOLERANCE:
        raise ValueError(f"the window of {span * 1e6:.6g} us is not a whole number of cycles")
    return first[0], cycles


def cycle_means(time, values, period=1 / FSW, start=None, stop=None):
    """Mean of values over each whole cycle from the first clock edge at or after start to the table's end, or to
    stop."""
    if stop is not None:
        kept = time <= stop + PHASE_TOLERANCE
        time, values = time[kept], values[kept]
    first, cycles = whole_cycles(time, period, start)
    time, values = time[first:], values[first:]
    edges = time[0] + period * np.arange(cycles + 1)
    joined = np.union1d(time, edges)
    level = np.interp(joined, time, values)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(joined))))
    return np.diff(np.interp(edges, joined, area)) / period
