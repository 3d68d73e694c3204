"""Second-order charge-pump loop: open-loop gain, crossover and filter sizing."""

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


def impedance(frequency, r, c1, c2):
    """Impedance of R in series with C1, all in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency, icp, kvco, n, r, c1, c2, fref=None):
    """Open-loop gain of the phase loop.

    icp in A, kvco in Hz/V, n the divide ratio. With fref given, the PFD's sampling
    lag (half a reference period) is included."""
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n), ("r", r), ("c1", c1), ("c2", c2)):
        if not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be positive, got {value}")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = icp * kvco * impedance(frequency, r, c1, c2) / (s * n)
    if fref:
        gain = gain * np.exp(-s / (2 * fref))
    return gain


def crossover(icp, kvco, n, r, c1, c2, fref=None):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def excess(log_f):
        return np.abs(open_loop(10 ** log_f, icp, kvco, n, r, c1, c2, fref)) - 1

    low, high = 3.0, 10.0
    if excess(low) <= 0 or excess(high) >= 0:
        raise LoopError("no unity-gain crossing between 1 kHz and 10 GHz")
    fc = 10 ** brentq(excess, low, high, xtol=1e-9)
    phase = np.degrees(np.angle(open_loop(fc, icp, kvco, n, r, c1, c2, fref)))
    return fc, 180.0 + phase


def design(icp, kvco, n, fc, ratio, c_node=0.0):
    """R, C1 and the C2 to draw for crossover fc with C1 = ratio * C2 (total).

    The zero and the pole sit a factor sqrt(ratio + 1) below and above fc, which
    puts the peak of the phase at fc. c_node is the capacitance that the control
    node already has, and is taken off the drawn C2."""
    if ratio <= 0 or fc <= 0:
        raise LoopError("ratio and fc must be positive")
    spread = np.sqrt(ratio + 1)
    wc = 2 * np.pi * fc
    # solve |G(fc)| = 1 for C2 with R*C1 fixed by the zero
    unit = abs(open_loop(fc, icp, kvco, n, spread / (wc * ratio * 1.0), ratio * 1.0, 1.0))
    c2 = unit
    c1 = ratio * c2
    r = spread / (wc * c1)
    drawn = c2 - c_node
    if drawn <= 0:
        raise LoopError(f"control node capacitance {c_node} exceeds the C2 of {c2}")
    return r, c1, drawn


def crossover_sampled(frequency, impedance_samples, icp, kvco, n, fref=None):
    """Unity-gain frequency and phase margin from a measured control-node impedance.

    frequency and impedance_samples are the points of an AC sweep of the filter with
    everything else on the control node; the gain is interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    impedance_samples = np.asarray(impedance_samples, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance_samples.shape or frequency.size < 2:
        raise LoopError("frequency and impedance must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance_samples))):
        raise LoopError("non-finite sample")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency must rise")
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n)):
        if not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be positive, got {value}")
    s = 2j * np.pi * frequency
    gain = icp * kvco * impedance_samples / (s * n)
    if fref:
        gain = gain * np.exp(-s / (2 * fref))
    magnitude = np.log(np.abs(gain))
    below = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if below.size == 0:
        raise LoopError("the sweep holds no unity-gain crossing")
    i = below[0]
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    log_f = np.log(frequency[i]) + share * (np.log(frequency[i + 1]) - np.log(frequency[i]))
    phase = np.unwrap(np.angle(gain))
    fc = float(np.exp(log_f))
    return fc, 180.0 + np.degrees(phase[i] + share * (phase[i + 1] - phase[i]))
