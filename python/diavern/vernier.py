"""Arithmetic of the hierarchical Vernier monitor: readings, thresholds, step and INL.

Times are in ps. A comparator's input skew is the signal tap's arrival minus the
reference tap's, and its offset is the skew at which its decision flips: the output
is high (reference first) when the skew exceeds the offset."""

import numpy as np

COMPARATORS = 16
FINE_CELLS = 4


class VernierError(ValueError):
    pass


def _vector(values, name, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise VernierError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise VernierError(f"{name}: need a flat list of values")
    if length is not None and array.size != length:
        raise VernierError(f"{name}: {array.size} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise VernierError(f"{name}: holds a missing or non-finite value")
    return array


def reading(bits):
    """Signed reading in steps from the comparator outputs: 2 * (ones) - 16."""
    bits = list(bits)
    if len(bits) != COMPARATORS or any(bit not in (0, 1, True, False) for bit in bits):
        raise VernierError(f"need {COMPARATORS} bits of 0 or 1, got {bits!r}")
    return 2 * sum(int(bit) for bit in bits) - COMPARATORS


def bits(levels, vdd, settled=0.1):
    """Comparator outputs as bits, comparator 1 first. Every output must lie within
    settled * vdd of a rail, or its comparator has not resolved."""
    levels = _vector(levels, "comparator outputs", COMPARATORS)
    if not vdd > 0:
        raise VernierError(f"supply {vdd!r} is not positive")
    high = levels > (1 - settled) * vdd
    low = levels < settled * vdd
    if not np.all(high | low):
        waiting = [index + 1 for index in np.nonzero(~(high | low))[0]]
        raise VernierError(f"comparators {waiting} not resolved")
    return [int(bit) for bit in high]


def resolved_at(time, outputs, vdd, settled=0.1):
    """Time after which every output stays within settled * vdd of the rail it ends on."""
    time = _vector(time, "time")
    last = time[0]
    for output in outputs:
        output = _vector(output, "output", time.size)
        if output[-1] > (1 - settled) * vdd:
            away = output <= (1 - settled) * vdd
        elif output[-1] < settled * vdd:
            away = output >= settled * vdd
        else:
            raise VernierError(f"an output ends at {output[-1]:.3g} V, on neither rail")
        if np.any(away):
            last = max(last, time[np.nonzero(away)[0][-1] + 1])
    return float(last)


def in_steps(difference, step_size):
    """Edge difference in steps of the monitor."""
    difference = _vector([difference], "difference")[0]
    step_size = _vector([step_size], "step")[0]
    if step_size <= 0:
        raise VernierError(f"step {step_size:.3g} is not positive")
    return float(difference / step_size)


def reading_error(bit_sets, differences, step_size):
    """Largest |reading - true difference in steps| over cases of 16 bits each."""
    bit_sets = list(bit_sets)
    differences = _vector(differences, "differences", len(bit_sets) or None)
    return max(abs(reading(bit_set) - in_steps(difference, step_size))
               for bit_set, difference in zip(bit_sets, differences))


def ideal_thresholds():
    """Thresholds in steps, comparator 1 (fine line 1, tap 2) first: +15 down to -15."""
    return 17.0 - 2.0 * np.arange(1, COMPARATORS + 1)


def thresholds(skews, offsets, input_skew):
    """Edge difference (feedback minus reference at the monitor's inputs) at which each
    comparator flips, from the tap skews measured at one known input_skew."""
    skews = _vector(skews, "tap skews")
    offsets = _vector(offsets, "offsets", skews.size)
    input_skew = _vector([input_skew], "input skew")[0]
    return input_skew + offsets - skews


def step(branch_skews, end_skews, cells=FINE_CELLS):
    """Mean delay difference of one fine cell: the skew gained over each fine line, from
    its branch to its last tap, divided by its cells and averaged over the lines."""
    branch = _vector(branch_skews, "branch skews")
    end = _vector(end_skews, "end skews", branch.size)
    value = float(np.mean(end - branch)) / cells
    if value <= 0:
        raise VernierError(f"fine lines gain no delay difference ({value:.3g} ps a cell)")
    return value


def inl(values):
    """Largest deviation of a threshold list from its least-squares straight line."""
    values = _vector(values, "thresholds")
    if values.size < 3:
        raise VernierError("need at least three thresholds for a line and a deviation")
    index = np.arange(values.size)
    slope, intercept = np.polyfit(index, values, 1)
    return float(np.max(np.abs(values - (intercept + slope * index))))
