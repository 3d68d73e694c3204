"""Edge and cycle measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be 1-D arrays of one length, at least 2 samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds a non-finite sample")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    # ngspice repeats a time point at some breakpoints: keep the last sample of each
    keep = np.append(step > 0, True)
    return time[keep], values[keep]


def crossings(time, values, level, edge="rise"):
    """Times where values cross level, by linear interpolation.

    edge is 'rise', 'fall' or 'both'."""
    time, values = _check(time, values)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0, v1 = values[change], values[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential(time, positive, negative, edge="rise"):
    """Zero crossings of positive - negative."""
    return crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, edge)


def mean_frequency(edges, skip=0):
    """Mean frequency from a list of same-direction edge times, after skipping the first ones."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_edges(reference, feedback, window):
    """Pair each reference edge with the nearest feedback edge within window.

    Returns (reference times, phase errors) where the phase error is feedback minus
    reference, so a positive value means the feedback edge is late."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0 or reference.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    keep = np.abs(error) <= window
    return reference[keep], error[keep]


def counts_between(edges, fast_edges):
    """Number of fast edges in each interval [edges[i], edges[i+1])."""
    edges = np.asarray(edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two edges to count between")
    positions = np.searchsorted(fast_edges, edges)
    return np.diff(positions)


def held_cycles(reference, feedback, fast_edges, count, limit):
    """Consecutive reference cycles at the end of a run that are locked.

    A cycle is locked when the oscillator gives exactly count edges in it and the
    feedback edge nearest its reference edge lies within limit of it."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise MeasureError("need two reference edges")
    cycles = counts_between(reference, fast_edges)
    held = 0
    for i in range(reference.size - 2, -1, -1):
        _, error = pair_edges(reference[i:i + 1], feedback, np.inf)
        if cycles[i] != count or abs(error[0]) > limit:
            break
        held += 1
    return held


def average_power(time, current, vdd):
    """Mean power drawn from a supply of vdd volts, from its current in ampere.

    The current is the one that flows out of the supply's positive terminal, so
    ngspice's branch current of a source (which flows in) must be negated."""
    time, current = _check(time, current)
    return vdd * np.trapezoid(current, time) / (time[-1] - time[0])


def ramp_admittance(time, current, voltage, start, stop, period=None):
    """Capacitance and conductance of a node driven along a ramp.

    Fits current = C * dV/dt + G * (V - V(start)) by least squares over [start, stop],
    which separates a capacitive load from a resistive branch whose far end holds
    still over the ramp (a series R and large C). With period given, current and
    voltage are first averaged over one period, which removes a ripple at that
    period and its harmonics."""
    time, current = _check(time, current)
    _, voltage = _check(np.asarray(time), voltage)
    if period is not None:
        if not period > 0:
            raise MeasureError("the averaging period must be positive")
        grid = np.arange(time[0], time[-1], period / 64)
        kernel = np.ones(64) / 64
        current = np.convolve(np.interp(grid, time, current), kernel, mode="same")
        voltage = np.convolve(np.interp(grid, time, voltage), kernel, mode="same")
        time = grid
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("fewer than 10 samples in the ramp window")
    slope = np.gradient(voltage, time)
    base = np.interp(start, time, voltage)
    columns = np.column_stack([slope[window], voltage[window] - base])
    (capacitance, conductance), *_ = np.linalg.lstsq(columns, current[window], rcond=None)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise MeasureError(f"fitted capacitance {capacitance} is not positive")
    return float(capacitance), float(conductance)
