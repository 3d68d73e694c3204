"""Arithmetic of the pump bench: reference spur, static phase error, pulse charge and band choice."""

import numpy as np


class SpurError(ValueError):
    pass


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise SpurError("time and values must be 1-D arrays of one length, at least 4 samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise SpurError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time is not strictly increasing")
    return time, values


def fundamental_amplitude(time, values, frequency, periods, points=2048):
    """Peak amplitude at frequency over the last whole periods of a sampled ripple.

    A linear drift is taken out first, its slope found from the mean of each period,
    because a drift left in would leak into the sine term."""
    time, values = _waveform(time, values)
    if not frequency > 0 or int(periods) != periods or periods < 2:
        raise SpurError("frequency must be positive and periods a whole number of at least 2")
    periods = int(periods)
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise SpurError(f"waveform is {time[-1] - time[0]:.3g} s long, {span:.3g} s needed")
    grid = start + (np.arange(points * periods) + 0.5) * span / (points * periods)
    sampled = np.interp(grid, time, values)

    means = sampled.reshape(periods, points).mean(axis=1)
    centres = start + (np.arange(periods) + 0.5) / frequency
    slope = np.polyfit(centres, means, 1)[0]
    sampled = sampled - slope * (grid - grid.mean())

    phase = 2 * np.pi * frequency * (grid - start)
    cosine = 2 * np.mean(sampled * np.cos(phase))
    sine = 2 * np.mean(sampled * np.sin(phase))
    return float(np.hypot(cosine, sine))


def spur_dbc(kvco_hz_per_volt, amplitude, fref):
    """Narrow-band FM sideband of a control ripple of peak amplitude at fref."""
    if not (kvco_hz_per_volt > 0 and fref > 0 and amplitude > 0):
        raise SpurError("gain, ripple amplitude and reference frequency must be positive")
    return float(20 * np.log10(kvco_hz_per_volt * amplitude / (2 * fref)))


def net_charge(time, current, start, stop):
    """Integral of current over [start, stop], with the ends interpolated."""
    time, current = _waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise SpurError(f"window {start:.4g}..{stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def zero_crossing(offsets, charges):
    """Offset at which a straight line fitted to charge against offset crosses zero.

    The charge must rise with the offset (a later feedback edge adds up current), so a
    falling or flat fit raises rather than returning a crossing of the wrong sign."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise SpurError("need at least two offsets with one charge each")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise SpurError("offsets or charges hold a non-finite value")
    if np.ptp(offsets) == 0:
        raise SpurError("offsets are all equal")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise SpurError(f"charge does not rise with offset (slope {slope:.3g})")
    return float(-intercept / slope), float(slope)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SpurError("need a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values))])


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin of a loop gain T, sampled from low frequency up.

    T is taken with the sign that makes it positive at DC for negative feedback, so the
    margin is 180 degrees plus its unwrapped phase where its magnitude falls through one."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise SpurError("need one loop gain value for each of at least three frequencies")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise SpurError("frequencies must rise and every value must be finite")
    if gain[0].real <= 1:
        raise SpurError(f"loop gain at the lowest frequency is {gain[0]:.3g}, not a negative feedback gain above one")
    magnitude = np.log10(np.abs(gain))
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise SpurError("loop gain never falls to one")
    k = below[0]
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    logf = np.log10(frequency)
    crossover = 10 ** (logf[k - 1] + share * (logf[k] - logf[k - 1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(crossover), float(margin)


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SpurError(f"{name} must be a non-empty list of finite values")
    return values


def charge_mismatch(up, down):
    """Largest difference, in percent of their mean, between the charge of an UP pulse and that
    of a DN pulse of the same width, over pairs measured at several control levels.

    up holds the charge each UP pulse put into vctrl, which must be positive, and down that of
    each DN pulse, which must be negative."""
    up = _finite("up charges", up)
    down = _finite("dn charges", down)
    if up.shape != down.shape:
        raise SpurError(f"{up.size} UP charges against {down.size} DN charges")
    if np.any(up <= 0) or np.any(down >= 0):
        raise SpurError("an UP charge is not positive or a DN charge is not negative")
    return float(np.max(200 * np.abs(up + down) / (up - down)))


def band_estimate(codes, frequencies, target):
    """Fractional band code at which the oscillator reaches target, from a few codes at one control level.

    The bank adds capacitance in equal steps, so 1/f^2 is fitted as a straight line in the code."""
    codes = _finite("codes", codes)
    frequencies = _finite("frequencies", frequencies)
    if codes.shape != frequencies.shape or codes.size < 2 or np.ptp(codes) == 0:
        raise SpurError("need a frequency for each of at least two different codes")
    if np.any(frequencies <= 0) or not target > 0:
        raise SpurError("frequencies and target must be positive")
    order = np.argsort(codes)
    if np.any(np.diff(frequencies[order]) >= 0):
        raise SpurError("frequency does not fall as the code rises")
    slope, intercept = np.polyfit(codes, frequencies ** -2.0, 1)
    return float((target ** -2.0 - intercept) / slope)


def nearest_code(codes, frequencies, target):
    """Code whose frequency lies nearest target, which must lie within the frequencies swept."""
    codes = _finite("codes", codes)
    frequencies = _finite("frequencies", frequencies)
    if codes.shape != frequencies.shape or codes.size < 2:
        raise SpurError("need a frequency for each of at least two codes")
    if not frequencies.min() <= target <= frequencies.max():
        raise SpurError(f"{target:.4g} Hz lies outside the {frequencies.min():.4g} to {frequencies.max():.4g} Hz swept")
    return int(codes[np.argmin(np.abs(frequencies - target))])


def window_frequencies(edges, windows):
    """Mean frequency of the same-direction edges inside each (start, stop) window."""
    edges = _finite("edges", edges)
    if np.any(np.diff(edges) <= 0):
        raise SpurError("edge times do not rise")
    if len(windows) == 0:
        raise SpurError("no window to measure in")
    frequencies = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise SpurError(f"{inside.size} edges between {start:.4g} and {stop:.4g} s, at least 3 needed")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def alternating_gain(frequencies, step):
    """Gain in Hz/V from four frequencies measured at a control level less, plus, less and plus
    step in turn.

    The weights -1, 3, -3, 1 cancel any drift up to a quadratic in time, such as the
    amplitude still settling after the oscillator's start."""
    frequencies = _finite("frequencies", frequencies)
    if frequencies.size != 4:
        raise SpurError(f"{frequencies.size} frequencies, 4 needed")
    if not step > 0:
        raise SpurError("the control step must be positive")
    return float(np.dot([-1, 3, -3, 1], frequencies) / (8 * step))
