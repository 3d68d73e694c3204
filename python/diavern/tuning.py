"""Oscillator tuning figures from sampled tank waveforms and per-band frequencies.

Band codes run from 0 (no units connected, highest frequency) upward, so a rising
code must lower the frequency. Frequencies are in Hz and control voltages in V."""

import numpy as np

from diavern.measure import MeasureError, crossings


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values must be 1-D arrays of one length")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"fewer than 4 samples between {start} and {stop}")
    return time[keep], values[keep]


def frequency(time, positive, negative, start, stop, cycles=2):
    """Mean frequency of positive - negative over the whole cycles between its rising zero
    crossings in [start, stop], of which there must be at least cycles."""
    if cycles < 1:
        raise MeasureError(f"a frequency needs at least one whole cycle, not {cycles}")
    diff = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    time, diff = _window(time, diff, start, stop)
    edges = crossings(time, diff, 0.0, "rise")
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings between {start} and {stop}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, values, level, start, stop):
    """Share of each period that values spend above level, averaged over whole periods."""
    time, values = _window(time, values, start, stop)
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if rises.size < 3 or falls.size < 2:
        raise MeasureError("too few edges for a duty cycle")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    highs = []
    for rise in rises[:-1]:
        after = falls[falls > rise]
        if after.size:
            highs.append(after[0] - rise)
    return float(np.mean(highs) / period)


def peak_swing(time, values, start, stop):
    """Largest excursion of values from their own mean in [start, stop], above or below."""
    _, values = _window(time, values, start, stop)
    mean = values.mean()
    return float(max(values.max() - mean, mean - values.min()))


def tank_swings(time, positive, negative, start, stop):
    """Peak swing of each tank node about its own mean, over the whole cycles in [start, stop].

    The cycles run between the first and the last rising zero crossing of positive - negative,
    because the mean of a window that ends inside a cycle is pulled towards the part it holds."""
    time, diff = _differential(time, positive, negative)
    edges = crossings(time, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"no whole tank cycle between {start} and {stop}")
    inside = (time >= edges[0]) & (time <= edges[-1])
    swings = []
    for values in (positive, negative):
        values = np.asarray(values, dtype=float)
        centre = _integral(time, values, edges[0], edges[-1]) / (edges[-1] - edges[0])
        swings.append(float(max(values[inside].max() - centre, centre - values[inside].min())))
    return tuple(swings)


def _bands(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    size = arrays[0].size
    if size < 2 or any(a.ndim != 1 or a.size != size for a in arrays):
        raise MeasureError("band frequencies must be 1-D arrays of one length, at least 2 bands")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("band frequency is not finite")
    return arrays


def overlaps(f_low, f_high):
    """Overlap of each band with the next code's band, between the window thresholds.

    f_low and f_high are each band's frequency at the low and high control threshold.
    Band k+1 lies below band k, so the overlap is the top of k+1 less the bottom of k."""
    f_low, f_high = _bands(f_low, f_high)
    if np.any(f_high <= f_low):
        raise MeasureError("a band does not rise with the control voltage")
    return f_high[1:] - f_low[:-1]


def steps(f_mid):
    """Frequency step from each code to the next, at mid-window; positive when monotonic."""
    (f_mid,) = _bands(f_mid)
    return f_mid[:-1] - f_mid[1:]


def step_shares(f_low, f_mid, f_high):
    """Each mid-window step as a share of the smaller window tuning of its two bands."""
    f_low, f_mid, f_high = _bands(f_low, f_mid, f_high)
    tuning = f_high - f_low
    if np.any(tuning <= 0):
        raise MeasureError("a band does not rise with the control voltage")
    return steps(f_mid) / np.minimum(tuning[:-1], tuning[1:])


def _curve(volts, freqs, target):
    """Control voltage where the piecewise-linear band curve reaches target, clipped to it."""
    if target <= freqs[0]:
        return volts[0]
    if target >= freqs[-1]:
        return volts[-1]
    return float(np.interp(target, freqs, volts))


def landing_margins(volts, f_low, f_mid, f_high, guard=0.05):
    """Room left after a band step, in V, for each adjacent pair and both directions.

    volts holds the low, mid and high control voltages of the sweep. After a step down in
    frequency from the low threshold the loop must settle below the high threshold less
    guard, and after a step up from the high threshold above the low threshold plus guard.
    A negative margin breaks the landing rule."""
    f_low, f_mid, f_high = _bands(f_low, f_mid, f_high)
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (3,) or not (volts[0] < volts[1] < volts[2]):
        raise MeasureError("volts must be the low, mid and high control voltages in order")
    table = np.stack([f_low, f_mid, f_high], axis=1)
    if np.any(np.diff(table, axis=1) <= 0):
        raise MeasureError("a band does not rise with the control voltage")
    margins = []
    for k in range(table.shape[0] - 1):
        down = _curve(volts, table[k + 1], f_low[k])
        up = _curve(volts, table[k], f_high[k + 1])
        margins.append(min(volts[2] - guard - down, up - (volts[0] + guard)))
    return np.array(margins)


def nearest_band(volts, f_low, f_mid, f_high, target):
    """Band whose mid-window frequency is nearest target, and the control voltage there."""
    f_low, f_mid, f_high = _bands(f_low, f_mid, f_high)
    volts = np.asarray(volts, dtype=float)
    band = int(np.argmin(np.abs(f_mid - target)))
    curve = np.array([f_low[band], f_mid[band], f_high[band]])
    if np.any(np.diff(curve) <= 0):
        raise MeasureError(f"band {band} does not rise with the control voltage")
    return band, _curve(volts, curve, target)


def kvco(f_first, f_second, v_first, v_second):
    """Oscillator gain in Hz/V from two points of one band."""
    if v_second == v_first:
        raise MeasureError("kvco needs two different control voltages")
    return (f_second - f_first) / (v_second - v_first)


def halves(f_tank, f_divided, tolerance=1e-3):
    """True when f_divided is half of f_tank within a relative tolerance."""
    if f_tank <= 0 or f_divided <= 0:
        raise MeasureError("frequencies must be positive")
    return abs(2.0 * f_divided / f_tank - 1.0) < tolerance


def _integral(time, values, start, stop):
    """Trapezoidal integral of a sampled signal from start to stop."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def ramp_capacitance(time, current, volts, positive, negative, before, after):
    """Capacitance of a control node from the charge it takes during a voltage ramp.

    before and after are (start, stop) windows where the control voltage holds, ahead of and
    behind the ramp. The charge is integrated between a rising zero crossing of
    positive - negative in each window, so the current that the oscillation itself drives into
    the node cancels over whole periods. Each end voltage is averaged over the period beside it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    diff = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if not (time.ndim == 1 and time.size >= 4 and current.shape == volts.shape == diff.shape == time.shape):
        raise MeasureError("time, current, volts and tank waveforms must be 1-D arrays of one length")
    if not (before[0] < before[1] <= after[0] < after[1]):
        raise MeasureError("the hold windows must be in order and must not overlap")
    edges = crossings(time, diff, 0.0, "rise")
    first = edges[(edges >= before[0]) & (edges <= before[1])]
    second = edges[(edges >= after[0]) & (edges <= after[1])]
    if first.size < 2 or second.size < 2:
        raise MeasureError("fewer than two oscillator periods in a hold window")
    start, stop = first[-1], second[0]
    v_start = _integral(time, volts, first[-2], start) / (start - first[-2])
    v_stop = _integral(time, volts, stop, second[1]) / (second[1] - stop)
    if abs(v_stop - v_start) < 1e-3:
        raise MeasureError("the control voltage did not move during the ramp")
    return _integral(time, current, start, stop) / (v_stop - v_start)


def _differential(time, positive, negative):
    time = np.asarray(time, dtype=float)
    diff = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 4:
        raise MeasureError("time and tank waveforms must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(diff))):
        raise MeasureError("tank waveform holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, diff


def cycle_amplitudes(time, positive, negative, start, stop):
    """Peak of |positive - negative| in each whole cycle between rising zero crossings in [start, stop].

    A tank without two crossings in the window has no whole cycle and gives an empty array."""
    time, diff = _differential(time, positive, negative)
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    edges = crossings(time, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    peaks = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= second)
        if not np.any(inside):
            raise MeasureError("a cycle holds no sample")
        peaks.append(np.abs(diff[inside]).max())
    return np.array(peaks)


def kick_swing(time, positive, negative, kick):
    """Peak differential swing of the tank in the (start, stop) span just after a kick."""
    time, diff = _differential(time, positive, negative)
    if not kick[1] > kick[0]:
        raise MeasureError(f"empty kick span {kick[0]} to {kick[1]}")
    inside = (time >= kick[0]) & (time <= kick[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 samples in the kick span")
    reference = float(np.abs(diff[inside]).max())
    if reference <= 0:
        raise MeasureError("the kick left no swing on the tank")
    return reference


def oscillates(time, positive, negative, kick, window, hold=0.8):
    """True when the tank still oscillates in window after the kick that started it.

    kick is the (start, stop) span just after the kick, whose peak differential swing is the
    reference. Every whole cycle in window must swing at least hold times that much, and the
    last cycle at least hold times the first, so that a tank ringing down from the kick reads
    false."""
    if not (kick[0] < kick[1] <= window[0] < window[1]):
        raise MeasureError("the kick span must come before the window")
    reference = kick_swing(time, positive, negative, kick)
    peaks = cycle_amplitudes(time, positive, negative, *window)
    if peaks.size < 2:
        return False
    return bool(peaks.min() >= hold * reference and peaks[-1] >= hold * peaks[0])


def sustains(time, positive, negative, start, stop, floor=0.0, hold=0.8):
    """True when every whole cycle in [start, stop] swings at least hold times the first, and at least floor.

    After a band switch the tank starts from the swing of the band before, so a band that
    cannot sustain oscillation shows as a decay across the span rather than as a failed start.
    The floor keeps a tank that has already rung down to nothing from passing."""
    peaks = cycle_amplitudes(time, positive, negative, start, stop)
    if peaks.size < 2:
        return False
    return bool(peaks.min() >= max(hold * peaks[0], floor))


def startup_margin(frequency, total, pair):
    """Small-signal start-up margin of a cross-coupled pair on its tank, and the resonance.

    total is the differential admittance of the whole tank with the pair, pair that of the pair
    alone, both complex over ascending frequencies. At the resonance, where the susceptance of
    total rises through zero, the margin is the pair's negative conductance over the loss
    conductance of the rest. A pair that adds conductance gives a negative margin."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(total, dtype=complex)
    pair = np.asarray(pair, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or total.shape != frequency.shape or pair.shape != frequency.shape:
        raise MeasureError("frequency and admittances must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(total)) and np.all(np.isfinite(pair))):
        raise MeasureError("admittance holds a non-finite point")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must ascend")
    susceptance = total.imag
    rises = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rises.size != 1:
        raise MeasureError(f"{rises.size} resonances in the sweep, expected one")
    k = rises[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    resonance = frequency[k] + share * (frequency[k + 1] - frequency[k])
    negative = -np.interp(resonance, frequency, pair.real)
    loss = np.interp(resonance, frequency, total.real - pair.real)
    if not loss > 0:
        raise MeasureError(f"tank loss conductance {loss} is not positive")
    return float(negative / loss), float(resonance)


def feedback_counts(tank, feedback):
    """Tank cycles between consecutive feedback edges of one direction.

    tank holds the rising zero crossings of the tank, feedback the edges of one direction of
    the divided clock, both in s. The divider's delay can put a feedback edge on a tank
    crossing, so the feedback edges are first shifted together to lie midway between tank
    crossings on average."""
    tank = np.asarray(tank, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    for name, edges in (("tank", tank), ("feedback", feedback)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges must be increasing finite times")
    if feedback.size < 2:
        return np.zeros(0, dtype=int)
    if tank.size < 2 or tank[0] > feedback[0] or tank[-1] < feedback[-1]:
        raise MeasureError("tank crossings do not span the feedback edges")
    index = np.clip(np.searchsorted(tank, feedback, side="right") - 1, 0, tank.size - 2)
    period = tank[index + 1] - tank[index]
    angle = 2 * np.pi * (feedback - tank[index]) / period
    phase = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi)
    shifted = feedback + ((0.5 - phase + 0.5) % 1.0 - 0.5) * np.median(period)
    shifted = shifted[(shifted >= tank[0]) & (shifted <= tank[-1])]
    return np.diff(np.searchsorted(tank, shifted))


def divides_by(counts, ratio):
    """True when at least one whole feedback period was seen and every one held ratio cycles."""
    counts = np.asarray(counts)
    return bool(counts.size > 0 and np.all(counts == ratio))


def overlapping_counts(tank, feedback, start, stop):
    """Tank cycles in every feedback period of one edge direction that overlaps [start, stop].

    A period overlaps when it begins before stop and ends after start. Only whole periods
    count, so an edge with no later edge closes nothing."""
    feedback = np.asarray(feedback, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty span {start} to {stop}")
    if feedback.ndim != 1 or not np.all(np.isfinite(feedback)) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("feedback edges must be increasing finite times")
    first = max(int(np.searchsorted(feedback, start, side="right")) - 1, 0)
    last = int(np.searchsorted(feedback, stop, side="left"))
    return feedback_counts(tank, feedback[first:last + 1])
