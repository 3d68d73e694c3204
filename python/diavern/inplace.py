"""Arithmetic of the monitor's in-place measurements: per-cell tables from the settings that
the cells passed an edge in, comparator thresholds from the leaning of their latches, the
path sums of the monitor's model, and the choice of knob codes.

Times are in seconds. A skew is the signal tap's crossing less the reference tap's."""

import numpy as np

from .montables import CELLS, CMPS, FINE, OFFSET

# settings of the table pulses, the same in every cell: (sel, trim)
TABLE_SETTINGS = ((0b00, 8), (0b11, 8), (0b00, 0), (0b00, 12), (0b00, 9), (0b00, 10))

# One more pulse takes both loads on in every other cell along each path, so that each cell
# is loaded where the cell ahead is not, or the other way round.
ALTERNATE_ON, ALTERNATE_OFF = (0b11, 8), (0b00, 8)


class InPlaceError(ValueError):
    pass


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise InPlaceError(f"{what}: missing or not finite")
    return array


def predecessors(cells):
    """The cell whose outputs drive each cell's inputs, None for the input stage's."""
    drivers = {cell["ref_out"]: name for name, cell in cells.items()}
    found = {}
    for name, cell in cells.items():
        driver = drivers.get(cell["ref_in"])
        if driver is not None and cells[driver]["sig_out"] != cell["sig_in"]:
            raise InPlaceError(f"cell {name}: its inputs come from two cells")
        found[name] = driver
    return found


def alternate_loaded(cells):
    """Whether each cell takes both loads in the alternating pulse: every other cell along each
    path, counted from the first cell after the input stage, which is left off."""
    ahead = predecessors(cells)
    depth = {}
    for name in cells:
        chain, current = [], name
        while current is not None and current not in depth:
            if current in chain:
                raise InPlaceError(f"cell {current} drives itself through the line")
            chain.append(current)
            current = ahead[current]
        start = 0 if current is None else depth[current]
        for offset, member in enumerate(reversed(chain), 1):
            depth[member] = start + offset
    return {name: depth[name] % 2 == 0 for name in cells}


def cell_table(delays, alternate, loaded):
    """One cell's table from its delays in the table settings: delays maps (sel, trim) to
    (ref, sig), alternate is (ref, sig) in the alternating pulse, where the cell had both loads
    on if loaded and the cell ahead had them otherwise. Returns ref and sig at difference off
    and trim 0, both loads, the share of each load that the cell ahead's load adds to this one
    (after), the four trim bits, and the spread of the reference path over the settings that
    leave it alone."""
    try:
        ref = {setting: delays[setting][0] for setting in TABLE_SETTINGS}
        sig = {setting: delays[setting][1] for setting in TABLE_SETTINGS}
        alternate_ref, alternate_sig = alternate
    except (KeyError, TypeError, IndexError, ValueError):
        raise InPlaceError("a table setting has no delays") from None
    values = list(ref.values()) + list(sig.values()) + [alternate_ref, alternate_sig]
    _finite(values, "cell delays")
    if min(values) <= 0:
        raise InPlaceError("a cell delay is not positive")
    plain = [ref[setting] for setting in TABLE_SETTINGS if not setting[0] & 0b10]
    base = sig[(0b00, 0)]
    mid = sig[(0b00, 8)]

    if loaded:
        ref_after, sig_after = ref[(0b11, 8)] - alternate_ref, sig[(0b11, 8)] - alternate_sig
    else:
        ref_after, sig_after = alternate_ref - ref[(0b00, 8)], alternate_sig - mid

    # The reference delay comes from the first setting, where the comparators sit near their
    # null as in calibration: a comparator far from it kicks back onto its taps and moves the
    # crossings of the cell that drives them by up to 0.6 ps at tt.
    return {
        "ref": ref[(0b00, 8)],
        "sig": base,
        "ref_load": ref[(0b11, 8)] - ref[(0b00, 8)],
        "sig_load": sig[(0b11, 8)] - mid,
        "ref_after": ref_after,
        "sig_after": sig_after,
        "trim0": sig[(0b00, 9)] - mid,
        "trim1": sig[(0b00, 10)] - mid,
        "trim2": sig[(0b00, 12)] - mid,
        "trim3": mid - base,
        "ref_spread": float(max(plain) - min(plain)),
    }


def path_delays(entry, sel, trim, prior=None):
    """Reference and signal delay of a cell from its table, as the model sums them, with the
    cell ahead in sel prior (None: in the same sel, as in a line of like cells)."""
    if prior is None:
        ref = entry["ref"] + (entry["ref_load"] if sel & 0b10 else 0.0)
        sig = entry["sig"] + (entry["sig_load"] if sel & 0b01 else 0.0)
    else:
        ref = entry["ref"] + (entry["ref_load"] - entry["ref_after"] if sel & 0b10 else 0.0)
        ref += entry["ref_after"] if prior & 0b10 else 0.0
        sig = entry["sig"] + (entry["sig_load"] - entry["sig_after"] if sel & 0b01 else 0.0)
        sig += entry["sig_after"] if prior & 0b01 else 0.0
    sig += sum(entry[f"trim{bit}"] for bit in range(4) if trim >> bit & 1)
    return ref, sig


def tap_skews(tables, codes, stage_skew=0.0):
    """Skew at each comparator's inputs (k1 first) for cell codes {name: (sel, trim)}, the
    paths of spice/monitor.spice as model/monitor_model.sv sums them."""
    def difference(name, ahead):
        prior = codes[ahead][0] if ahead else 0b00
        ref, sig = path_delays(tables[name], *codes[name], prior=prior)
        return sig - ref

    skew = stage_skew
    for n, name in enumerate(OFFSET):
        skew += difference(name, OFFSET[n - 1] if n else None)
    skews = []
    for line in range(8):
        branch = "o5" if line == 0 else f"c{line}"
        if line > 0:
            skew += difference(branch, "o5" if line == 1 else f"c{line - 1}")
        running = skew
        for position, name in enumerate(FINE[line]):
            running += difference(name, FINE[line][position - 1] if position else branch)
            if position % 2 == 1:
                skews.append(running)
    return np.array(skews)


def knob_shift(entry, setting, home):
    """Change of a cell's difference (sig less ref) from its home setting to another."""
    ref, sig = path_delays(entry, *setting)
    ref_home, sig_home = path_delays(entry, *home)
    return (sig - ref) - (sig_home - ref_home)


def knob_choices(entry, home, sels=(0b00, 0b01, 0b10)):
    """Every setting of a cell with its shift from home, in order of shift."""
    choices = [((sel, trim), knob_shift(entry, (sel, trim), home)) for sel in sels for trim in range(16)]
    return sorted(choices, key=lambda item: item[1])


def nearest_choice(choices, target):
    setting, shift = min(choices, key=lambda item: abs(item[1] - target))
    return setting, shift


def lean_zero(skews, leans):
    """Skew where a comparator's latch turns from one side to the other, by linear
    interpolation between the two points that bracket it most closely. leans are taken
    positive where the comparator decides high. Returns the zero and the bracket."""
    skews = _finite(skews, "skews")
    leans = _finite(leans, "leans")
    if skews.shape != leans.shape or skews.size < 2:
        raise InPlaceError("need a lean for every skew, and at least two")
    order = np.argsort(skews)
    skews, leans = skews[order], leans[order]
    low = np.nonzero(leans < 0)[0]
    high = np.nonzero(leans > 0)[0]
    if low.size == 0 or high.size == 0:
        raise InPlaceError("the points do not bracket the threshold")
    below, above = low[-1], high[0]
    if below > above:
        raise InPlaceError("the latch leans high below a point where it leans low")
    a, b = skews[below], skews[above]
    la, lb = leans[below], leans[above]
    return float(a + (b - a) * (-la) / (lb - la)), (float(a), float(b))


def early_estimate(skews, leans, slope, separation):
    """Threshold estimate from leans that still grow in proportion to the skew's distance from
    the threshold: a straight line through the points, or the given slope where the points lie
    closer together than separation."""
    skews = _finite(skews, "skews")
    leans = _finite(leans, "leans")
    if skews.shape != leans.shape:
        raise InPlaceError("need a lean for every skew")
    if not slope > 0:
        raise InPlaceError("lean slope must be positive")
    if skews.size >= 2 and np.ptp(skews) >= separation:
        fit_slope, intercept = np.polyfit(skews, leans, 1)
        if fit_slope > 0:
            return float(-intercept / fit_slope)
    return float(np.mean(skews - leans / slope))


def lean_at(time, separation, later, delay):
    """Separation of a latch's sides (sb - s) at delay after the later input crossing."""
    return float(np.interp(later + delay, time, separation))


def reading_errors(levels, differences, step):
    """Readings of the differences against thresholds in s (k1 first, highest) and the error of
    each in steps. A difference beyond the span counts against the end it must saturate at."""
    levels = _finite(levels, "thresholds")
    differences = _finite(differences, "differences")
    if not step > 0:
        raise InPlaceError("step must be positive")
    ones = np.sum(differences[:, None] > levels[None, :], axis=1)
    readings = 2 * ones - levels.size
    truth = np.clip(differences / step, -levels.size, levels.size)
    return readings, np.abs(readings - truth)


def span_error(levels, step, tiny=1e-6):
    """Largest reading error just below and just above every threshold and at both ends of
    the span, in steps."""
    levels = _finite(levels, "thresholds")
    points = np.concatenate([levels - tiny * step, levels + tiny * step,
                             [-levels.size * step, levels.size * step]])
    return float(np.max(reading_errors(levels, points, step)[1]))


def code_shares(trims, offsets):
    """Largest distance of a cell trim and of a comparator code from mid-scale, as a share of
    the half range (8 for trims of 0 to 15, 4 for codes of 0 to 7)."""
    trims = np.asarray(trims, dtype=int)
    offsets = np.asarray(offsets, dtype=int)
    if trims.size != len(CELLS) or offsets.size != len(CMPS):
        raise InPlaceError(f"need {len(CELLS)} trims and {len(CMPS)} comparator codes")
    if trims.min() < 0 or trims.max() > 15 or offsets.min() < 0 or offsets.max() > 7:
        raise InPlaceError("a code lies outside its range")
    trim_share = np.max(np.maximum(trims - 8, 8 - trims) / np.where(trims >= 8, 7.0, 8.0))
    offset_share = np.max(np.maximum(offsets - 4, 4 - offsets) / np.where(offsets >= 4, 3.0, 4.0))
    return float(trim_share), float(offset_share)


def decode(sel_hex, trim_hex, off_hex):
    """Codes as moncal prints them: sel, trim and off buses in hex, cell 0 and comparator 0 in
    the lowest bits."""
    try:
        sel, trim, off = int(sel_hex, 16), int(trim_hex, 16), int(off_hex, 16)
    except (TypeError, ValueError):
        raise InPlaceError("codes are not hex numbers") from None
    if sel >> 90 or trim >> 180 or off >> 48:
        raise InPlaceError("a code bus is wider than the monitor's")
    cells = {name: (sel >> (2 * i) & 3, trim >> (4 * i) & 15) for i, name in enumerate(CELLS)}
    comparators = {name: off >> (3 * k) & 7 for k, name in enumerate(CMPS)}
    if any(value == 0b11 for value, _ in cells.values()):
        raise InPlaceError("a cell ends with both loads selected")
    return cells, comparators

