import numpy as np
import pytest

from diavern import model_fit
from diavern.model_fit import FitError


def tank(frequency, stop, step=6.25e-12, amplitude=0.3):
    t = np.arange(0, stop, step)
    return t, 1.2 + amplitude * np.sin(2 * np.pi * frequency * t), 1.2 - amplitude * np.sin(2 * np.pi * frequency * t)


def test_zero_crossing_frequency_of_a_sine():
    t, p, n = tank(3.2e9, 3e-9)
    assert model_fit.zero_crossing_frequency(t, p, n, 1e-9, 1.8e-9) == pytest.approx(3.2e9, rel=1e-4)
    t, p, n = tank(2.9e9, 3e-9)
    assert model_fit.zero_crossing_frequency(t, p, n, 1e-9, 1.8e-9) == pytest.approx(2.9e9, rel=1e-4)


def test_zero_crossing_frequency_ignores_an_offset_between_half_periods():
    # an offset of 0.1 of the swing makes the half periods alternate by about 20 ps at 3.2 GHz
    t, p, n = tank(3.2e9, 3e-9)
    p = p + 0.03
    for stop in (1.55e-9, 1.7e-9, 1.8e-9):
        assert model_fit.zero_crossing_frequency(t, p, n, 1e-9, stop) == pytest.approx(3.2e9, rel=2e-5)


def test_zero_crossing_frequency_fails_on_short_or_garbled_input():
    t, p, n = tank(3.2e9, 3e-9)
    with pytest.raises(FitError):
        model_fit.zero_crossing_frequency(t, p, n, 1e-9, 1.2e-9)
    p[10] = np.nan
    with pytest.raises(FitError):
        model_fit.zero_crossing_frequency(t, p, n, 1e-9, 1.8e-9)
    with pytest.raises(FitError):
        model_fit.zero_crossing_frequency(t[:-1], p, n, 1e-9, 1.8e-9)


def ringing(decay, stop=4e-9, step=6.25e-12):
    t = np.arange(0, stop, step)
    swing = 0.3 * np.exp(-t / decay) * np.sin(2 * np.pi * 3.2e9 * t)
    return t, 1.2 + swing, 1.2 - swing


def test_swing_held_passes_a_running_tank_and_fails_a_ringing_one():
    windows = [(1.5e-9, 2.1e-9), (3.0e-9, 3.6e-9)]
    t, p, n = ringing(1e3)
    model_fit.swing_held(t, p, n, 0.4e-9, windows, 0.5)
    # a tank with a Q of about 10 rings down to a third in 1.5 ns
    t, p, n = ringing(1e-9)
    with pytest.raises(FitError):
        model_fit.swing_held(t, p, n, 0.4e-9, windows, 0.5)
    with pytest.raises(FitError):
        model_fit.swing_held(t, p, n, 0.4e-9, windows[::-1], 0.5)
    # a swing that grows after a small kick is held
    t, p, n = ringing(-4e-9)
    model_fit.swing_held(t, p, n, 0.4e-9, windows, 0.5)


def test_swing_held_fails_on_missing_or_garbled_input():
    t, p, n = ringing(1e3)
    with pytest.raises(FitError):
        model_fit.swing_held(t, p, n, 0.4e-9, [(5e-9, 5.6e-9)], 0.5)
    with pytest.raises(FitError):
        model_fit.swing_held(t[:-1], p, n, 0.4e-9, [(1.5e-9, 2.1e-9)], 0.5)
    p[100] = np.nan
    with pytest.raises(FitError):
        model_fit.swing_held(t, p, n, 0.4e-9, [(1.5e-9, 2.1e-9)], 0.5)
    t, p, n = ringing(1e3)
    with pytest.raises(FitError):
        model_fit.swing_held(t, np.full_like(t, 1.2), np.full_like(t, 1.2), 0.4e-9, [(1.5e-9, 2.1e-9)], 0.5)


def test_hermite_holds_a_line_and_its_knots():
    x = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    line = 3.0e9 + 1e8 * x
    assert model_fit.hermite(x, line, [0.0, 0.42, 1.0]) == pytest.approx(3.0e9 + 1e8 * np.array([0.0, 0.42, 1.0]))
    bent = 3.0e9 + 1e8 * x - 5e7 * x**3
    assert model_fit.hermite(x, bent, x) == pytest.approx(bent)
    middle = model_fit.hermite(x, bent, [0.4])[0]
    assert min(bent[1], bent[2]) < middle < max(bent[1], bent[2])


def test_hermite_slopes_of_a_parabola_inside():
    x = np.array([0.0, 0.2, 0.5, 1.0])
    slopes = model_fit.hermite_slopes(x, x**2)
    assert slopes[1:-1] == pytest.approx(2 * x[1:-1])


def test_hermite_needs_rising_knots():
    with pytest.raises(FitError):
        model_fit.hermite_slopes([0.1, 0.3, 0.3], [1.0, 2.0, 3.0])
    with pytest.raises(FitError):
        model_fit.hermite_slopes([0.1, 0.3], [1.0, 2.0])


def test_blend_between_three_temperatures():
    temps = [-40.0, 27.0, 125.0]
    assert model_fit.blend(-40.0, temps, [1.0, 2.0, 4.0]) == 1.0
    assert model_fit.blend(76.0, temps, [1.0, 2.0, 4.0]) == pytest.approx(3.0)
    assert model_fit.blend(-100.0, temps, [1.0, 2.0, 4.0]) == 1.0
    assert model_fit.blend(200.0, temps, [1.0, 2.0, 4.0]) == 4.0
    with pytest.raises(FitError):
        model_fit.blend(0.0, [27.0, -40.0, 125.0], [1.0, 2.0, 4.0])


def law(code, v, temp):
    """A made-up oscillator: 20 MHz a code, a gain that grows with the code, 30 ppm/C."""
    return (3.52e9 - 2e7 * code) * (1 + (0.03 + 0.001 * code) * (v - 0.6)) * (1 - 3e-5 * (temp - 27))


def made_up_oscillator():
    temps = [-40.0, 27.0, 125.0]
    volts = [0.12, 0.36, 0.6, 0.84, 1.08]
    bands = [0, 8, 16, 24, 31]
    curves = np.array([[[law(b, v, t) for v in volts] for b in bands] for t in temps])
    sweep = [law(c, 0.6, 27.0) for c in range(32)]
    return model_fit.Oscillator(temps, volts, bands, curves, sweep, 0.6, 1)


def test_oscillator_gives_the_sweep_and_the_shape():
    oscillator = made_up_oscillator()
    assert oscillator.frequency(12, 0.6, 27.0) == pytest.approx(law(12, 0.6, 27.0), rel=1e-12)
    assert oscillator.frequency(8, 0.84, 125.0) == pytest.approx(law(8, 0.84, 125.0), rel=1e-9)
    # between measured bands the gain is blended, within a part in 10^4 of the law
    assert oscillator.frequency(12, 0.84, -40.0) == pytest.approx(law(12, 0.84, -40.0), rel=1e-4)
    gain = (law(12, 0.61, 27.0) - law(12, 0.59, 27.0)) / 0.02
    assert oscillator.gain(12, 0.6, 27.0) == pytest.approx(gain, rel=1e-3)


def test_oscillator_rejects_a_bad_table():
    temps = [-40.0, 27.0, 125.0]
    volts = [0.12, 0.36, 0.6]
    curves = np.ones((3, 2, 3)) * 3e9
    with pytest.raises(FitError):
        model_fit.Oscillator(temps, volts, [0, 31], curves[:, :, :2], [3e9] * 32, 0.6, 1)
    with pytest.raises(FitError):
        model_fit.Oscillator(temps, volts, [31, 0], curves, [3e9] * 32, 0.6, 1)
    curves[1, 0, 1] = np.nan
    with pytest.raises(FitError):
        model_fit.Oscillator(temps, volts, [0, 31], curves, [3e9] * 32, 0.6, 1)


def test_shape_error_of_a_band_off_its_neighbours():
    volts = [0.1, 0.3, 0.5, 0.7, 0.9]
    curves = np.array([[3e9 * (1 - 0.02 * k) * (1 + 0.01 * k * (v - 0.5)) for v in volts] for k in range(3)])
    assert model_fit.shape_error(volts, [0, 8, 16], curves) < 1.0
    bumped = curves.copy()
    bumped[1, 4] += 2e6
    assert model_fit.shape_error(volts, [0, 8, 16], bumped) == pytest.approx(2e6, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.shape_error(volts, [0, 8], curves[:2])


def test_nearest_code_either_way_round():
    rising = [3.10e9, 3.15e9, 3.19e9, 3.23e9]
    assert model_fit.nearest_code(rising, 3.2e9) == 2
    assert model_fit.nearest_code(rising[::-1], 3.2e9) == 1
    with pytest.raises(FitError):
        model_fit.nearest_code([], 3.2e9)


def test_edge_delay():
    inputs = np.array([1e-9, 11e-9, 21e-9])
    assert model_fit.edge_delay(inputs, inputs + 80e-12, 1e-9) == pytest.approx(80e-12)
    assert model_fit.edge_delay(inputs, np.concatenate([inputs - 0.5e-9, inputs + 120e-12]), 1e-9) \
        == pytest.approx(120e-12)
    with pytest.raises(FitError):
        model_fit.edge_delay(inputs, inputs[:2] + 80e-12, 1e-9)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 3e-6, 30001)
    tau = 100e-9
    values = np.where(t < 50e-9, 0.0, 1 - np.exp(-(t - 50e-9) / tau))
    assert model_fit.settle_time(t, values, 50e-9, 0.01) == pytest.approx(tau * np.log(100), rel=1e-3)
    falling = 1 - values
    assert model_fit.settle_time(t, falling, 50e-9, 0.01) == pytest.approx(tau * np.log(100), rel=1e-3)
    with pytest.raises(FitError):
        model_fit.settle_time(t[:2000], values[:2000], 50e-9, 0.01)
    with pytest.raises(FitError):
        model_fit.settle_time(t, np.zeros_like(t), 50e-9, 0.01)


def filter_admittance(frequency, r, c1, c):
    w = 2 * np.pi * frequency
    return 1j * w * c + 1j * w * c1 / (1 + 1j * w * r * c1)


def test_filter_fit_finds_its_parts():
    frequency = np.logspace(5, 10, 101)
    r, c1, c = model_fit.filter_fit(frequency, filter_admittance(frequency, 19.5e3, 8e-12, 30e-15))
    assert r == pytest.approx(19.5e3, rel=1e-3)
    assert c1 == pytest.approx(8e-12, rel=1e-3)
    assert c == pytest.approx(30e-15, rel=1e-2)


def test_filter_fit_fails_on_other_networks():
    frequency = np.logspace(5, 10, 101)
    with pytest.raises(FitError):
        model_fit.filter_fit(frequency, 1j * 2 * np.pi * frequency * 1e-12)
    garbled = filter_admittance(frequency, 19.5e3, 8e-12, 30e-15)
    garbled[5] = np.nan
    with pytest.raises(FitError):
        model_fit.filter_fit(frequency, garbled)


def test_node_capacitance_of_a_step_under_a_running_tank():
    step = 6.25e-12
    t = np.arange(0, 6e-9, step)
    volts = np.where(t < 3e-9, 0.36, 0.6)
    volts = np.convolve(volts, np.ones(8) / 8, mode="same")
    volts[:8] = 0.36
    volts[-8:] = 0.6
    r, rest, capacitance = 19.5e3, 0.12, 0.55e-12
    ripple = 20e-6 * np.sin(2 * np.pi * 6.4e9 * t)
    current = capacitance * np.gradient(volts, t) + (volts - rest) / r + ripple
    p = 1.2 + 0.3 * np.sin(2 * np.pi * 3.2e9 * t)
    n = 1.2 - 0.3 * np.sin(2 * np.pi * 3.2e9 * t)
    found = model_fit.node_capacitance(t, current, volts, p, n, (1.5e-9, 2.9e-9), (3.2e-9, 4.5e-9), r, rest)
    assert found == pytest.approx(capacitance, rel=0.02)
    with pytest.raises(FitError):
        model_fit.node_capacitance(t, current, np.full_like(t, 0.36), p, n, (1.5e-9, 2.9e-9), (3.2e-9, 4.5e-9),
                                   r, rest)
    with pytest.raises(FitError):
        model_fit.node_capacitance(t, current, volts, p, n, (3.2e-9, 4.5e-9), (1.5e-9, 2.9e-9), r, rest)


def test_divider_timing():
    tank = np.arange(200) * 312.5e-12
    divided = tank[10::32] + 90e-12
    ratio, delay = model_fit.divider_timing(tank, divided)
    assert ratio == 32
    assert delay == pytest.approx(90e-12)
    with pytest.raises(FitError):
        model_fit.divider_timing(tank, np.array([tank[10], tank[42], tank[90]]) + 90e-12)
    with pytest.raises(FitError):
        model_fit.divider_timing(tank, divided[:1])


def test_trip_voltage_in_each_direction():
    t = np.linspace(0, 2e-6, 2001)
    vctrl = 0.8 + 0.1 * t / 2e-6
    output = np.where(vctrl > 0.86, 1.2, 0.0)
    assert model_fit.trip_voltage(t, vctrl, output, 0.6, "rise", 0, 2e-6) == pytest.approx(0.86, abs=1e-4)
    falling = vctrl[::-1]
    output = np.where(falling > 0.84, 1.2, 0.0)
    assert model_fit.trip_voltage(t, falling, output, 0.6, "fall", 0, 2e-6) == pytest.approx(0.84, abs=1e-4)
    chatter = np.where(np.sin(t * 2e7) > 0, 1.2, 0.0)
    with pytest.raises(FitError):
        model_fit.trip_voltage(t, vctrl, chatter, 0.6, "rise", 0, 2e-6)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, {"filter_r_ohm": 19500.0, "vco_sweep_0": 3.52e9}, "generated by a test")
    assert path.read_text().splitlines()[0] == "# generated by a test"
    assert model_fit.read_params(path) == {"filter_r_ohm": 19500.0, "vco_sweep_0": 3.52e9}


def test_parameter_file_faults(tmp_path):
    with pytest.raises(FitError):
        model_fit.write_params(tmp_path / "a.txt", {"x": float("nan")}, "t")
    with pytest.raises(FitError):
        model_fit.write_params(tmp_path / "a.txt", {"two words": 1.0}, "t")
    with pytest.raises(FitError):
        model_fit.read_params(tmp_path / "missing.txt")
    for text in ("x 1\nx 2\n", "x one\n", "x 1 2\n"):
        (tmp_path / "b.txt").write_text(text)
        with pytest.raises(FitError):
            model_fit.read_params(tmp_path / "b.txt")


def test_cycle_charges():
    t = np.linspace(0, 20e-9, 2001)
    current = np.where((t > 1e-9) & (t < 1.2e-9), 500e-6, 0.0) - np.where((t > 11e-9) & (t < 11.1e-9), 500e-6, 0.0)
    charges = model_fit.cycle_charges(t, current, [0.0, 10e-9], [10e-9, 20e-9])
    assert charges == pytest.approx([100e-15, -50e-15], rel=0.02)
    with pytest.raises(FitError):
        model_fit.cycle_charges(t, current, [0.0], [30e-9])
    with pytest.raises(FitError):
        model_fit.cycle_charges(t, current, [5e-9], [5e-9])


def test_charge_zero_either_sign():
    offsets = np.array([250, 150, 50, -50, -150, -250]) * 1e-12
    zero, gain = model_fit.charge_zero(offsets, 550e-6 * (offsets + 3.3e-12))
    assert zero == pytest.approx(-3.3e-12, abs=1e-15)
    assert gain == pytest.approx(550e-6)
    zero, _ = model_fit.charge_zero(offsets[::-1], 550e-6 * (offsets[::-1] - 8e-12))
    assert zero == pytest.approx(8e-12, abs=1e-15)
    # a steeper slope near zero: the zero comes from the two offsets that bracket it
    bent = 550e-6 * offsets + 70e-6 * 50e-12 * np.tanh(offsets / 50e-12) - 550e-6 * 20e-12
    zero, _ = model_fit.charge_zero(offsets, bent)
    assert -50e-12 < zero < 50e-12
    assert np.interp(zero, offsets[::-1], bent[::-1]) == pytest.approx(0, abs=1e-18)


def test_charge_zero_fails_without_a_crossing():
    offsets = np.array([250, 150, 50, -50, -150, -250]) * 1e-12
    with pytest.raises(FitError):
        model_fit.charge_zero(offsets, -550e-6 * offsets)
    with pytest.raises(FitError):
        model_fit.charge_zero(offsets, 550e-6 * (offsets + 300e-12))
    with pytest.raises(FitError):
        model_fit.charge_zero(offsets[:2], offsets[:2])
    garbled = 550e-6 * offsets
    garbled[2] = np.nan
    with pytest.raises(FitError):
        model_fit.charge_zero(offsets, garbled)


def pfd_charge(up_delay, dn_delay, up_reset, dn_reset, offset, i_up, i_dn):
    """Charge a cycle of the PFD model: reference edge at 0, feedback edge at offset."""
    up_on, dn_on = up_delay, offset + dn_delay
    later = max(up_on, dn_on)
    return i_up * (later + up_reset - up_on) - i_dn * (later + dn_reset - dn_on)


def test_balanced_reset_zeroes_the_charge_at_the_offset():
    for zero in (-3.3e-12, 12e-12):
        reset = model_fit.balanced_reset(209e-12, 204e-12, 191e-12, zero, 501e-6, 503e-6)
        assert pfd_charge(209e-12, 204e-12, 191e-12, reset, zero, 501e-6, 503e-6) == pytest.approx(0, abs=1e-21)
        # a later feedback edge leaves up on for longer
        assert pfd_charge(209e-12, 204e-12, 191e-12, reset, zero + 10e-12, 501e-6, 503e-6) == pytest.approx(5.03e-15, rel=0.01)
    with pytest.raises(FitError):
        model_fit.balanced_reset(209e-12, 204e-12, 191e-12, -600e-12, 501e-6, 503e-6)


def test_period_mean_takes_whole_periods_of_a_ripple():
    t = np.arange(0, 5e-9, 1e-12)
    period = 1 / 3.2e9
    values = 0.6 + 0.03 * np.sin(2 * np.pi * t / period) + 0.02 * np.sin(4 * np.pi * t / period)
    edges = np.arange(0, 5e-9, period)
    assert model_fit.period_mean(t, values, edges, 1.1e-9, 3.9e-9) == pytest.approx(0.6, abs=2e-5)
    # a single sample of the same ripple is off by up to 45 mV
    assert abs(values[np.argmin(np.abs(t - 1.9e-9))] - 0.6) > 0.01
    assert model_fit.period_mean(t, 2 * values, edges, 1.1e-9, 3.9e-9) == pytest.approx(1.2, abs=4e-5)


def test_period_mean_fails_without_two_edges_or_on_garbled_input():
    t = np.arange(0, 5e-9, 1e-12)
    values = np.full(t.size, 0.6)
    with pytest.raises(FitError):
        model_fit.period_mean(t, values, [1.2e-9], 1e-9, 2e-9)
    with pytest.raises(FitError):
        model_fit.period_mean(t, values, [], 1e-9, 2e-9)
    values[100] = np.nan
    with pytest.raises(FitError):
        model_fit.period_mean(t, values, [1.2e-9, 1.5e-9], 1e-9, 2e-9)


def pump_windows(c_up, c_dn, lost=0.0):
    """Six windows with an up and a dn pulse each and vctrl moving under them, the current
    short of the static one by each switch's load times vctrl's slope while it is on, and by
    lost a window (a timing skew)."""
    step = 1e-12
    t = np.arange(0, 60e-9 + 2 * step, step)
    vctrl = 0.6 + 0.08 * np.sin(2 * np.pi * t / 17e-9) + 0.03 * np.sin(2 * np.pi * t / 3.1e-9)
    slope = np.gradient(vctrl, t)
    starts = np.arange(6) * 10e-9
    stops = starts + 10e-9
    up_rise = starts + 2e-9 + np.arange(6) * 0.3e-9
    up_fall = up_rise + np.array([0.5, 0.2, 0.8, 0.3, 0.6, 0.4]) * 1e-9
    dn_rise = starts + 4e-9
    dn_fall = dn_rise + np.array([0.2, 0.7, 0.3, 0.9, 0.25, 0.5]) * 1e-9
    up = np.zeros(t.size, dtype=bool)
    dn = np.zeros(t.size, dtype=bool)
    for a, b in zip(up_rise, up_fall):
        up |= (t >= a) & (t < b)
    for a, b in zip(dn_rise, dn_fall):
        dn |= (t >= a) & (t < b)
    static = 500e-6 * up - 480e-6 * dn + 1e-9
    measured = static - (c_up * up + c_dn * dn) * slope
    for a in starts:
        measured[(t >= a + 6e-9) & (t < a + 6e-9 + 100 * step)] -= lost / (100 * step)
    return t, measured, static, vctrl, [(up_rise, up_fall), (dn_rise, dn_fall)], starts, stops


@pytest.mark.parametrize("c_up, c_dn", [(250e-15, 450e-15), (450e-15, 250e-15)])
def test_switched_loads_either_way_round(c_up, c_dn):
    found = model_fit.switched_loads(*pump_windows(c_up, c_dn, lost=3e-15))
    assert found[0] == pytest.approx(c_up, rel=0.02)
    assert found[1] == pytest.approx(c_dn, rel=0.02)


def test_switched_loads_of_an_ideal_pump_are_nil():
    found = model_fit.switched_loads(*pump_windows(0.0, 0.0))
    assert found == pytest.approx((0.0, 0.0), abs=2e-16)


def test_switched_loads_fail_on_cut_pulses_few_windows_or_garbled_input():
    t, measured, static, vctrl, switches, starts, stops = pump_windows(250e-15, 450e-15)
    (up_rise, up_fall), dn = switches
    with pytest.raises(FitError):
        model_fit.switched_loads(t, measured, static, vctrl, [(up_rise, up_fall[1:]), dn], starts, stops)
    with pytest.raises(FitError):
        model_fit.switched_loads(t, measured, static, vctrl, switches, starts[:2], stops[:2])
    with pytest.raises(FitError):
        model_fit.switched_loads(t, -measured, static, vctrl, switches, starts, stops)
    measured[5] = np.nan
    with pytest.raises(FitError):
        model_fit.switched_loads(t, measured, static, vctrl, switches, starts, stops)
