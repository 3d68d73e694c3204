"""Code steps of the capacitor bank from its differential capacitance at each code."""

import numpy as np

from diavern.measure import MeasureError


def step_dnl(capacitance):
    """Largest departure of one code step from the mean step, in mean steps (LSB), and the mean step.

    capacitance holds the bank's differential capacitance at codes 0, 1, 2, ... in code order.
    A bank whose capacitance does not rise from the first code to the last has no LSB."""
    values = np.asarray(capacitance, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("need the capacitance of at least three codes, in code order")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code has no capacitance reading")
    steps = np.diff(values)
    lsb = (values[-1] - values[0]) / steps.size
    if not lsb > 0:
        raise MeasureError(f"capacitance falls or stays flat from code 0 to code {steps.size}")
    return float(np.max(np.abs(steps - lsb)) / lsb), float(lsb)
