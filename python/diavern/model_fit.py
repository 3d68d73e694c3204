"""Fits of the real-number loop models to block measurements, and their parameter files."""

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .measure import crossings


class FitError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} is empty or not finite")
    return values


def zero_crossing_frequency(time, positive, negative, start, stop):
    """Mean frequency of positive - negative in [start, stop] over the whole periods between
    its first and last zero crossings. Whole periods leave out the offset between rising and
    falling crossings, which biases an odd count of half periods by up to 0.5 MHz in 0.7 ns."""
    time = _finite("time", time)
    diff = _finite("waveform", np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float))
    if time.shape != diff.shape:
        raise FitError("time and waveforms differ in length")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise FitError(f"fewer than 8 samples between {start:.4g} and {stop:.4g} s")
    edges = crossings(time[keep], diff[keep], 0.0, "both")
    if edges.size < 3:
        raise FitError(f"only {edges.size} zero crossings between {start:.4g} and {stop:.4g} s")
    if edges.size % 2 == 0:
        edges = edges[:-1]
    return (edges.size - 1) / (2.0 * (edges[-1] - edges[0]))


def swing_held(time, positive, negative, first, windows, share):
    """Check that the swing of positive - negative (half its peak to peak) in every window is at
    least share of its swing in [time[0], first], so that a frequency is never read from a
    tank ringing down after its kick."""
    time = _finite("time", time)
    diff = _finite("waveform", np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float))
    if time.shape != diff.shape:
        raise FitError("time and waveforms differ in length")
    if not 0 < share <= 1:
        raise FitError("share must lie in (0, 1]")

    def swing(start, stop):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 8:
            raise FitError(f"fewer than 8 samples between {start:.4g} and {stop:.4g} s")
        return float(np.ptp(diff[inside])) / 2

    kicked = swing(time[0], first)
    if not kicked > 0:
        raise FitError("no swing after the kick")
    for start, stop in windows:
        held = swing(start, stop)
        if held < share * kicked:
            raise FitError(f"swing {held:.3g} V between {start:.4g} and {stop:.4g} s, "
                           f"below {share:g} of the {kicked:.3g} V after the kick")


def hermite_slopes(x, y):
    """Slopes of the cubic Hermite curve through (x, y): the parabola through each point and
    its neighbours inside, one-sided at the ends (as the oscillator model computes them)."""
    x = _finite("knots", x)
    y = _finite("values", y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise FitError("a curve needs at least three knots")
    h = np.diff(x)
    if np.any(h <= 0):
        raise FitError("knots must rise")
    d = np.diff(y) / h
    slopes = np.empty_like(y)
    slopes[0], slopes[-1] = d[0], d[-1]
    slopes[1:-1] = (h[1:] * d[:-1] + h[:-1] * d[1:]) / (h[:-1] + h[1:])
    return slopes


def hermite(x, y, v):
    """The curve through (x, y) at v, extended by its end slopes outside the knots."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    m = hermite_slopes(x, y)
    v = np.atleast_1d(np.asarray(v, dtype=float))
    out = np.empty_like(v)
    for n, point in enumerate(v):
        if point <= x[0]:
            out[n] = y[0] + m[0] * (point - x[0])
        elif point >= x[-1]:
            out[n] = y[-1] + m[-1] * (point - x[-1])
        else:
            i = int(np.searchsorted(x, point) - 1)
            h = x[i + 1] - x[i]
            t = (point - x[i]) / h
            out[n] = ((2 * t**3 - 3 * t**2 + 1) * y[i] + (t**3 - 2 * t**2 + t) * h * m[i]
                      + (3 * t**2 - 2 * t**3) * y[i + 1] + (t**3 - t**2) * h * m[i + 1])
    return out


def blend(temp, temps, values):
    """Linear between three temperature points, held at the ends (as the models blend)."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != (3,) or values.shape[0] != 3 or np.any(np.diff(temps) <= 0):
        raise FitError("three rising temperatures and their values are needed")
    if temp <= temps[0]:
        return values[0]
    if temp >= temps[2]:
        return values[2]
    i = 0 if temp < temps[1] else 1
    w = (temp - temps[i]) / (temps[i + 1] - temps[i])
    return values[i] + w * (values[i + 1] - values[i])


class Oscillator:
    """The oscillator's frequency law as the model evaluates it.

    curves[j, k, i] is band k's frequency at volts[i] and temps[j]; sweep[c] is code c's
    frequency at sweep_level and temps[sweep_temp]."""

    def __init__(self, temps, volts, band_codes, curves, sweep, sweep_level, sweep_temp):
        self.temps = _finite("temperatures", temps)
        self.volts = _finite("levels", volts)
        self.band_codes = _finite("band codes", band_codes)
        self.curves = _finite("curves", curves)
        self.sweep = _finite("sweep", sweep)
        self.sweep_level = float(sweep_level)
        self.sweep_temp = int(sweep_temp)
        bands, levels = self.band_codes.size, self.volts.size
        if self.curves.shape != (3, bands, levels):
            raise FitError(f"curves must be 3 x {bands} x {levels}, not {self.curves.shape}")
        if bands < 2 or np.any(np.diff(self.band_codes) <= 0):
            raise FitError("at least two band codes, rising, are needed")
        if not 0 <= self.sweep_temp <= 2:
            raise FitError("the sweep temperature must be one of the three")
        if np.any(self.curves <= 0) or np.any(self.sweep <= 0):
            raise FitError("a frequency is not positive")
        self.norm = np.array([hermite(self.volts, self.curves[self.sweep_temp, k], self.sweep_level)[0]
                              for k in range(bands)])

    def values(self, code, temp):
        """The code's frequency at each level at temp."""
        if not 0 <= code < self.sweep.size:
            raise FitError(f"code {code} outside the sweep")
        k = int(np.clip(np.searchsorted(self.band_codes, code) - 1, 0, self.band_codes.size - 2))
        w = np.clip((code - self.band_codes[k]) / (self.band_codes[k + 1] - self.band_codes[k]), 0.0, 1.0)
        rows = [np.array([blend(temp, self.temps, self.curves[:, b, i]) for i in range(self.volts.size)])
                / self.norm[b] for b in (k, k + 1)]
        return self.sweep[code] * ((1 - w) * rows[0] + w * rows[1])

    def frequency(self, code, vctrl, temp):
        return float(hermite(self.volts, self.values(code, temp), vctrl)[0])

    def gain(self, code, vctrl, temp, step=1e-3):
        return (self.frequency(code, vctrl + step, temp) - self.frequency(code, vctrl - step, temp)) / (2 * step)


def shape_error(volts, band_codes, curves):
    """Largest error, in Hz, of each inner band's curve rebuilt from its two neighbours
    the way the model blends between measured bands, scaled to the band's own value at
    the middle level. It shows how well five bands stand for all 32 codes."""
    volts = _finite("levels", volts)
    band_codes = _finite("band codes", band_codes)
    curves = _finite("curves", curves)
    if curves.ndim != 2 or curves.shape != (band_codes.size, volts.size) or band_codes.size < 3:
        raise FitError("shape error needs at least three bands, each with a value at every level")
    middle = volts.size // 2
    worst = 0.0
    for k in range(1, band_codes.size - 1):
        w = (band_codes[k] - band_codes[k - 1]) / (band_codes[k + 1] - band_codes[k - 1])
        shape = ((1 - w) * curves[k - 1] / curves[k - 1, middle] + w * curves[k + 1] / curves[k + 1, middle])
        worst = max(worst, float(np.max(np.abs(shape * curves[k, middle] - curves[k]))))
    return worst


def nearest_code(frequencies, target):
    """The code whose frequency is nearest target."""
    frequencies = _finite("frequencies", frequencies)
    return int(np.argmin(np.abs(frequencies - target)))


def edge_delay(inputs, outputs, window):
    """Mean delay from each input edge to the first output edge after it within window.

    Every input edge must find its output edge."""
    inputs = _finite("input edges", inputs)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0:
        raise FitError("no output edges")
    delays = []
    for edge in inputs:
        later = outputs[(outputs > edge) & (outputs <= edge + window)]
        if later.size == 0:
            raise FitError(f"no output edge within {window:.3g} s of the input edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def cycle_charges(time, current, starts, stops):
    """Charge of current over each window [starts[i], stops[i]]."""
    time = _finite("time", time)
    current = _finite("current", current)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if time.shape != current.shape or starts.shape != stops.shape or starts.size == 0:
        raise FitError("time and current, and the window ends, must be arrays of one length")
    if np.any(stops <= starts) or starts.min() < time[0] or stops.max() > time[-1]:
        raise FitError("a charge window is empty or outside the run")
    return np.array([_integral(time, current, a, b) for a, b in zip(starts, stops)])


def charge_zero(offsets, charges):
    """Phase offset at which the charge a cycle crosses zero, between the two offsets that
    bracket it, and the charge's mean slope in A over all the offsets."""
    offsets = _finite("offsets", offsets)
    charges = _finite("charges", charges)
    if offsets.shape != charges.shape or offsets.size < 3:
        raise FitError("three offsets or more, each with its charge, are needed")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    slope = np.polyfit(offsets, charges, 1)[0]
    if not slope > 0:
        raise FitError(f"the charge does not rise with the offset (slope {slope:.3g} A)")
    change = np.nonzero((charges[:-1] <= 0) & (charges[1:] > 0))[0]
    if change.size != 1:
        raise FitError(f"the charge crosses zero {change.size} times over the offsets run")
    i = change[0]
    zero = offsets[i] - charges[i] * (offsets[i + 1] - offsets[i]) / (charges[i + 1] - charges[i])
    return float(zero), float(slope)


def balanced_reset(up_delay, dn_delay, up_reset, zero, i_up, i_dn):
    """dn's reset delay that makes the PFD model's charge a cycle zero at the offset zero
    (feedback edge less reference edge), with up's delays and the two currents given."""
    for name, value in (("i_up", i_up), ("i_dn", i_dn), ("up_reset", up_reset)):
        if not np.isfinite(value) or value <= 0:
            raise FitError(f"{name} must be positive, got {value}")
    up_on = up_delay
    dn_on = zero + dn_delay
    later = max(up_on, dn_on)
    width = i_up * (later + up_reset - up_on) / i_dn
    reset = width - later + dn_on
    if not reset > 0:
        raise FitError(f"no positive reset delay of dn balances the charge ({reset:.3g} s)")
    return float(reset)


def switched_loads(time, measured, static, vctrl, switches, starts, stops):
    """Capacitance that each pump switch hangs on vctrl while it is on, from the charge that
    the pump delivers short of its static currents in each window [starts[i], stops[i]].

    A switch's load follows vctrl from the switch's rising edge to its falling edge and keeps
    that charge, so a window's shortfall is the sum over switches of load * (vctrl at the fall
    less vctrl at the rise). switches holds (rising edges, falling edges) of each switch; a
    constant shortfall a window (from the switches' timing) is fitted beside the loads."""
    time = _finite("time", time)
    measured = _finite("measured current", measured)
    static = _finite("static current", static)
    vctrl = _finite("vctrl", vctrl)
    if not (time.shape == measured.shape == static.shape == vctrl.shape) or time.size < 3:
        raise FitError("time, currents and vctrl must be arrays of one length")
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if not switches:
        raise FitError("no switches")
    shortfall = cycle_charges(time, static - measured, starts, stops)
    columns = []
    for rises, falls in switches:
        rises = np.asarray(rises, dtype=float)
        falls = np.asarray(falls, dtype=float)
        column = []
        for start, stop in zip(starts, stops):
            on = rises[(rises > start) & (rises < stop)]
            off = falls[(falls > start) & (falls < stop)]
            if on.size != off.size or np.any(off <= on):
                raise FitError(f"a switch pulse is cut by the window {start:.4g} to {stop:.4g} s")
            column.append(float(np.sum(np.interp(off, time, vctrl) - np.interp(on, time, vctrl))))
        columns.append(column)
    columns.append([1.0] * starts.size)
    matrix = np.array(columns).T
    if starts.size < matrix.shape[1] + 1 or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("too few windows, or too little movement of vctrl, to tell the loads apart")
    solution, *_ = np.linalg.lstsq(matrix, shortfall, rcond=None)
    loads = solution[:-1]
    if np.any(loads < 0):
        raise FitError(f"a switched load is negative: {', '.join(f'{c:.3g}' for c in loads)} F")
    return tuple(float(c) for c in loads)


def settle_time(time, values, start, tolerance):
    """Time after start from which values stay within tolerance (a share of the step) of
    their final value."""
    time = _finite("time", time)
    values = _finite("values", values)
    if time.shape != values.shape or time.size < 3:
        raise FitError("time and values must be arrays of one length")
    if not 0 < tolerance < 1:
        raise FitError("tolerance is a share between 0 and 1")
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise FitError("too few samples after the start")
    t, v = time[after], values[after]
    final = v[-1]
    step = final - np.interp(start, time, values)
    if abs(step) < 1e-12:
        raise FitError("the value did not move")
    tail = v[t >= t[-1] - 0.1 * (t[-1] - start)]
    if np.ptp(tail) > tolerance * abs(step):
        raise FitError("the value has not settled by the end of the run")
    outside = np.nonzero(np.abs(v - final) > tolerance * abs(step))[0]
    if outside.size == 0:
        return 0.0
    return float(t[outside[-1] + 1] - start)


def period_mean(time, values, edges, start, stop):
    """Mean of values over the whole periods between the first and last of edges inside
    [start, stop], so that a ripple at the period or its harmonics averages out."""
    time = _finite("time", time)
    values = _finite("values", values)
    edges = np.asarray(edges, dtype=float)
    if time.shape != values.shape or time.size < 3:
        raise FitError("time and values must be arrays of one length")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise FitError(f"fewer than two edges between {start:.4g} and {stop:.4g} s")
    if inside[0] < time[0] or inside[-1] > time[-1]:
        raise FitError("the periods lie outside the run")
    return _integral(time, values, inside[0], inside[-1]) / (inside[-1] - inside[0])


def _integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def node_capacitance(time, current, volts, positive, negative, before, after, r=None, rest=0.0):
    """Capacitance of the control node from the charge that a step of its forced voltage takes.

    before and after are windows where the voltage holds on either side of the step. The
    charge is integrated between a rising zero crossing of positive - negative in each,
    so the tank's own current into the node cancels over whole periods. With r given, the
    current through a filter resistor r towards C1 (held at rest, because R*C1 is far
    longer than the run) is taken off."""
    time = _finite("time", time)
    current = _finite("current", current)
    volts = _finite("volts", volts)
    diff = _finite("tank", np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float))
    if not (time.ndim == 1 and time.size >= 4 and current.shape == volts.shape == diff.shape == time.shape):
        raise FitError("time, current, volts and tank waveforms must be arrays of one length")
    if not (before[0] < before[1] <= after[0] < after[1]):
        raise FitError("the hold windows must be in order and must not overlap")
    if r is not None and not r > 0:
        raise FitError("the filter resistance must be positive")
    edges = crossings(time, diff, 0.0, "rise")
    first = edges[(edges >= before[0]) & (edges <= before[1])]
    second = edges[(edges >= after[0]) & (edges <= after[1])]
    if first.size < 2 or second.size < 2:
        raise FitError("fewer than two oscillator periods in a hold window")
    start, stop = first[-1], second[0]
    v_start = _integral(time, volts, first[-2], start) / (start - first[-2])
    v_stop = _integral(time, volts, stop, second[1]) / (second[1] - stop)
    if abs(v_stop - v_start) < 1e-3:
        raise FitError("the control voltage did not move in the step")
    charge = _integral(time, current, start, stop)
    if r is not None:
        charge -= _integral(time, volts - rest, start, stop) / r
    capacitance = charge / (v_stop - v_start)
    if not capacitance > 0:
        raise FitError(f"node capacitance {capacitance} is not positive")
    return capacitance


def divider_timing(tank, divided):
    """Ratio of the divider (tank edges per divided period, the same for every period) and
    its delay from the tank edge before each divided edge, within one tank period."""
    tank = _finite("tank edges", tank)
    divided = _finite("divided edges", divided)
    if divided.size < 2:
        raise FitError("two divided edges are needed")
    counts = np.diff(np.searchsorted(tank, divided))
    if np.any(counts != counts[0]) or counts[0] < 2:
        raise FitError(f"the divider counts {list(counts)} tank edges a period")
    delays = []
    for edge in divided:
        before = tank[tank < edge]
        if before.size == 0:
            raise FitError("a divided edge comes before the first tank edge")
        delays.append(edge - before[-1])
    return int(counts[0]), float(np.mean(delays))


def filter_fit(frequency, admittance):
    """R, C1 and the node capacitance of the filter from its admittance at vctrl:
    Y = jwC + jwC1 / (1 + jwRC1), fitted in log amplitude over the sweep."""
    frequency = _finite("frequency", frequency)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or frequency.size < 6 or not np.all(np.isfinite(admittance)):
        raise FitError("frequency and admittance must be finite arrays of one length, six points or more")
    w = 2 * np.pi * frequency
    low = admittance.imag[0] / w[0]
    high = admittance.imag[-1] / w[-1]
    peak = np.argmax(admittance.real)
    if not (low > high > 0) or admittance.real[peak] <= 0:
        raise FitError("the admittance is not that of a series RC beside a capacitor")
    guess = np.log([1 / admittance.real[peak] / 2 + 1 / admittance.real[-1] / 2, low - high, high])

    def residual(p):
        r, c1, c = np.exp(p)
        model = 1j * w * c + 1j * w * c1 / (1 + 1j * w * r * c1)
        return np.concatenate([np.log(np.abs(model)) - np.log(np.abs(admittance)),
                               np.angle(model) - np.angle(admittance)])

    result = least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    r, c1, c = np.exp(result.x)
    if np.max(np.abs(result.fun)) > 0.05:
        raise FitError(f"the filter fit leaves a residual of {np.max(np.abs(result.fun)):.3g}")
    return float(r), float(c1), float(c)


def trip_voltage(time, vctrl, output, level, edge, start, stop):
    """vctrl where output crosses level once inside [start, stop] in the given direction."""
    time = _finite("time", time)
    found = crossings(time, output, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size != 1:
        raise FitError(f"{found.size} {edge} crossings between {start:.4g} and {stop:.4g} s")
    return float(np.interp(found[0], time, vctrl))


def write_params(path, values, title):
    """A parameter file for the models: the title as its first comment line, then one
    'name value' pair a line."""
    lines = [f"# {title}"]
    for name, value in values.items():
        if not name or any(c.isspace() for c in name):
            raise FitError(f"bad parameter name {name!r}")
        value = float(value)
        if not np.isfinite(value):
            raise FitError(f"{name} is not finite")
        lines.append(f"{name} {value:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file back as a dict; a garbled or repeated line fails."""
    values = {}
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise FitError(f"{path} line {number}: not a name and a value")
        try:
            value = float(words[1])
        except ValueError:
            raise FitError(f"{path} line {number}: {words[1]!r} is not a number") from None
        if words[0] in values:
            raise FitError(f"{path} line {number}: {words[0]} given twice")
        values[words[0]] = value
    return values

