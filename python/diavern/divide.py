"""Divider and window comparator figures from edge times and slow ramps."""

import numpy as np

from diavern.measure import MeasureError, counts_between, crossings


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: edge times must be a 1-D list of finite numbers")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not increasing")
    return edges


def clock_counts(clock, divided):
    """Clock edges inside each whole period of the divided signal.

    The divided edges lag the clock by a delay that can land on a clock edge, so they are
    first moved by one common shift to lie midway between clock edges on average."""
    clock = _edges(clock, "clock")
    divided = _edges(divided, "divided")
    if divided.size < 2:
        raise MeasureError(f"only {divided.size} divided edges, no whole period")
    if clock.size < 2 or clock[0] > divided[0] or clock[-1] < divided[-1]:
        raise MeasureError("clock edges do not span the divided periods")
    index = np.clip(np.searchsorted(clock, divided, side="right") - 1, 0, clock.size - 2)
    period = clock[index + 1] - clock[index]
    angle = 2 * np.pi * (divided - clock[index]) / period
    phase = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)
    shift = ((0.5 - phase + 0.5) % 1.0 - 0.5) * np.median(period)
    divided = divided + shift
    divided = divided[(divided >= clock[0]) & (divided <= clock[-1])]
    if divided.size < 2:
        raise MeasureError("no whole divided period inside the clock edges")
    return counts_between(divided, clock)


def edge_ratio(clock, divided):
    """Input frequency over output frequency, from the clock edges in whole output periods."""
    counts = clock_counts(clock, divided)
    return counts.sum() / counts.size


def divides_exactly(clock, divided, ratio, periods):
    """True when at least `periods` output periods each hold exactly `ratio` clock edges."""
    try:
        counts = clock_counts(clock, divided)
    except MeasureError:
        return False
    return counts.size >= periods and bool(np.all(counts == ratio))


def window_counts(clock, divided, start, stop):
    """Clock edges in each whole divided period that starts and ends inside [start, stop].

    Only the divided edges are cut to the window, so the clock may carry other rates outside it."""
    clock = _edges(clock, "clock")
    divided = _edges(divided, "divided")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    return clock_counts(clock, divided[(divided >= start) & (divided <= stop)])


def both_edges(rises, falls):
    """Rising and falling edges of one signal merged in time order; they must alternate."""
    rises = _edges(rises, "rises")
    falls = _edges(falls, "falls")
    merged = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size, dtype=int), np.zeros(falls.size, dtype=int)])
    order = np.argsort(merged, kind="stable")
    merged, kinds = merged[order], kinds[order]
    if np.any(np.diff(merged) <= 0) or np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return merged


def cascade_ratio(*stages):
    """Overall ratio of dividers in series from the clock counts of each stage.

    Each stage contributes the count farthest from its own mean (the first of a tie), so that an
    uneven period shows in the ratio instead of averaging away. Returns the ratio and whether
    every period of every stage held one and the same count."""
    if not stages:
        raise MeasureError("no stages")
    ratio, exact = 1.0, True
    for counts in stages:
        counts = np.asarray(counts, dtype=float)
        if counts.ndim != 1 or counts.size == 0 or not np.all(np.isfinite(counts)):
            raise MeasureError("every stage needs at least one whole period of counts")
        ratio *= counts[np.argmax(np.abs(counts - counts.mean()))]
        exact = exact and bool(np.all(counts == counts[0]))
    return float(ratio), exact


def levels(time, values, start, stop):
    """Lowest and highest sample of values in [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values differ in shape")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 samples between {start:.4g} and {stop:.4g} s")
    window = values[inside]
    if not np.all(np.isfinite(window)):
        raise MeasureError("non-finite sample in the window")
    return float(window.min()), float(window.max())


def highest_passing(frequencies, passed):
    """Highest frequency of an ascending list below its first failure; 0 when the first fails."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or len(passed) != frequencies.size:
        raise MeasureError("frequency list and results differ in length or are empty")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must ascend")
    best = 0.0
    for frequency, ok in zip(frequencies, passed):
        if not ok:
            break
        best = frequency
    return best


def duty_cycle(rises, falls):
    """Mean high time over period, for every whole cycle that starts at a rising edge."""
    rises = _edges(rises, "rises")
    falls = _edges(falls, "falls")
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising edges, need at least 3")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {start:.4g} s")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))


def trip_point(time, ramp, output, level, edge, start, stop):
    """Ramp value where output crosses level once, in the given direction, inside [start, stop].

    A missing crossing or more than one (a chattering comparator) raises."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    if ramp.shape != time.shape:
        raise MeasureError("ramp and time differ in length")
    found = crossings(time, output, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size != 1:
        raise MeasureError(f"{found.size} {edge} crossings between {start:.4g} and {stop:.4g} s")
    return float(np.interp(found[0], time, ramp))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])
