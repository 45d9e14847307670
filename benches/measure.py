"""Waveform measurements for the PLL benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform cannot give the figure asked for."""


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")

    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, cycles=None):
    """Mean frequency from rising crossings after start, over whole cycles."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if cycles is not None:
        edges = edges[: cycles + 1]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=0.0):
    """High time over period, averaged over whole cycles after start."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    rise = rise[rise >= start]
    if rise.size < 2:
        raise MeasureError("fewer than two rising edges")
    highs = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        highs.append(inside[0] - first)
    return float(np.sum(highs) / (rise[-1] - rise[0]))


def phase_errors(ref_edges, fb_edges):
    """fb edge time less ref edge time, one figure a reference cycle.

    Each ref edge is paired with the fb edge nearest to it. Positive means fb lags.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or feedback edges")
    nearest = np.searchsorted(fb_edges, ref_edges)
    errors = []
    for index, ref in zip(nearest, ref_edges):
        candidates = [fb_edges[k] for k in (index - 1, index) if 0 <= k < fb_edges.size]
        fb = min(candidates, key=lambda edge: abs(edge - ref))
        errors.append(fb - ref)
    return np.array(errors)


def drift(errors, last=10):
    """Peak-to-peak of the last phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last:
        raise MeasureError(f"{errors.size} phase errors, {last} needed")
    tail = errors[-last:]
    return float(tail.max() - tail.min())


def count_error(ring_edges, fb_edges, ratio, last=10):
    """Ring cycles counted wrong over the last fb periods.

    Sums, over each of the last fb periods, how far the number of ring
    rising edges in that period lies from the division ratio.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < last + 1:
        raise MeasureError(f"{fb_edges.size} fb edges, {last + 1} needed")
    if ring_edges.size == 0:
        raise MeasureError("no ring edges")
    window = fb_edges[-(last + 1):]
    counts = np.histogram(ring_edges, bins=window)[0]
    return int(np.sum(np.abs(counts - ratio)))


def bisect(function, low, high, target, tolerance, limit=40):
    """Argument where a monotonic function meets target, to within tolerance.

    function may rise or fall; the bracket [low, high] must hold the target.
    Returns (argument, value, calls).
    """
    f_low, f_high = function(low), function(high)
    calls = 2
    rising = f_high > f_low
    if not (min(f_low, f_high) <= target <= max(f_low, f_high)):
        raise MeasureError(
            f"target {target:g} outside [{f_low:g}, {f_high:g}] over [{low:g}, {high:g}]")
    while high - low > tolerance:
        if calls >= limit:
            raise MeasureError("bisection did not converge within its call limit")
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        calls += 1
        if (f_middle < target) == rising:
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    # take the linear estimate inside the last bracket
    if f_high == f_low:
        return 0.5 * (low + high), 0.5 * (f_low + f_high), calls
    argument = low + (target - f_low) * (high - low) / (f_high - f_low)
    return argument, target, calls


def band_overlap(f_low, f_high):
    """Least overlap of adjacent bands, as a share of the lower band's span.

    f_low[k] and f_high[k] are band k's frequencies at the window's ends.
    Adjacent bands are compared in frequency order. A gap gives a negative overlap.
    """
    lows = np.minimum(f_low, f_high)
    highs = np.maximum(f_low, f_high)
    if lows.size < 2:
        raise MeasureError("fewer than two bands")
    order = np.argsort(lows)
    lows, highs = lows[order], highs[order]
    shares = (highs[:-1] - lows[1:]) / (highs[:-1] - lows[:-1])
    return float(shares.min())


def best_inset(f_low, f_high, target):
    """Largest inset of target inside any band, as a share of that band's span."""
    lows = np.minimum(f_low, f_high)
    highs = np.maximum(f_low, f_high)
    spans = highs - lows
    if np.any(spans <= 0):
        raise MeasureError("a band with no span")
    insets = np.minimum(target - lows, highs - target) / spans
    return float(insets.max()), int(np.argmax(insets))


def finite(**figures):
    """Raise unless every named figure is a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number: {value!r}")
