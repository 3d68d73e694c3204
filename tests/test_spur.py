import numpy as np
import pytest

from diavern import spur

FREF = 100e6


def ripple(amplitude, phase=0.3, drift=2e5, periods=6, points=700):
    time = np.sort(np.random.default_rng(7).uniform(0, periods / FREF, points * periods))
    values = (0.6 + drift * time + amplitude * np.sin(2 * np.pi * FREF * time + phase)
              + 0.5 * amplitude * np.sin(4 * np.pi * FREF * time))
    return time, values


def test_fundamental_of_known_ripple():
    time, values = ripple(3e-3)
    assert spur.fundamental_amplitude(time, values, FREF, 4) == pytest.approx(3e-3, rel=0.01)


def test_fundamental_ignores_phase_and_drift():
    for phase in (0.0, 1.2, 2.9):
        time, values = ripple(1e-3, phase=phase, drift=-3e6)
        assert spur.fundamental_amplitude(time, values, FREF, 3) == pytest.approx(1e-3, rel=0.01)


def test_fundamental_of_short_pulses():
    # 100 ps rectangular pulses of 10 mV, once a period: c1 = 2 h sin(pi f w) / pi
    time = np.linspace(0, 5 / FREF, 50001)
    values = np.where((time * FREF) % 1 < 0.01, 10e-3, 0.0)
    expected = 2 * 10e-3 * np.sin(np.pi * 0.01) / np.pi
    assert spur.fundamental_amplitude(time, values, FREF, 4, points=20000) == pytest.approx(expected, rel=0.02)


def test_fundamental_rejects_bad_input():
    time, values = ripple(1e-3)
    with pytest.raises(spur.SpurError):
        spur.fundamental_amplitude(time, values, FREF, 40)
    with pytest.raises(spur.SpurError):
        spur.fundamental_amplitude(time[::-1], values, FREF, 2)
    values = values.copy()
    values[5] = np.nan
    with pytest.raises(spur.SpurError):
        spur.fundamental_amplitude(time, values, FREF, 2)
    with pytest.raises(spur.SpurError):
        spur.fundamental_amplitude([], [], FREF, 1)


def test_spur_of_known_ripple():
    # 100 MHz/V and 2 mV give a modulation index of 2e-3, sidebands at -60 dBc
    assert spur.spur_dbc(100e6, 2e-3, FREF) == pytest.approx(-60.0, abs=1e-9)
    assert spur.spur_dbc(100e6, 4e-3, FREF) == pytest.approx(-60.0 + 20 * np.log10(2), abs=1e-9)
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(100e6, 0.0, FREF)


def test_net_charge_of_pulses():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.3e-9), 500e-6, 0.0)
    current -= np.where((time > 2.1e-9) & (time < 2.3e-9), 500e-6, 0.0)
    assert spur.net_charge(time, current, 0, 10e-9) == pytest.approx(50e-15, rel=0.01)
    assert spur.net_charge(time, -current, 1e-9, 9e-9) == pytest.approx(-50e-15, rel=0.01)
    with pytest.raises(spur.SpurError):
        spur.net_charge(time, current, 5e-9, 11e-9)


def test_zero_crossing_of_a_line():
    offsets = np.array([-30e-12, 0.0, 25e-12])
    charges = 500e-6 * (offsets - 7e-12)
    crossing, slope = spur.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(500e-6)
    assert spur.zero_crossing(offsets[::-1], charges[::-1])[0] == pytest.approx(7e-12, abs=1e-15)


def test_zero_crossing_rejects_falling_charge():
    offsets = np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(spur.SpurError):
        spur.zero_crossing(offsets, -500e-6 * offsets)
    with pytest.raises(spur.SpurError):
        spur.zero_crossing([1e-12], [1e-15])
    with pytest.raises(spur.SpurError):
        spur.zero_crossing([1e-12, 1e-12], [1e-15, 2e-15])
    with pytest.raises(spur.SpurError):
        spur.zero_crossing([0.0, np.nan], [1e-15, 2e-15])


def test_worst_keeps_sign_in_either_order():
    assert spur.worst([3.0, -5.0, 4.0]) == -5.0
    assert spur.worst([-5.0, 4.0, 3.0]) == -5.0
    assert spur.worst([-2.0, 6.0]) == 6.0
    assert spur.worst([6.0, -2.0]) == 6.0
    with pytest.raises(spur.SpurError):
        spur.worst([])


def two_pole_loop(dc, first, second, frequency):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_poles():
    # dc gain 1000, poles at 1 kHz and 1 MHz: crossover near 786 kHz, margin near 52 degrees
    frequency = np.logspace(2, 8, 601)
    crossover, margin = spur.phase_margin(frequency, two_pole_loop(1000, 1e3, 1e6, frequency))
    assert crossover == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)
    crossover, margin = spur.phase_margin(frequency, two_pole_loop(1000, 1e3, 10e6, frequency))
    assert margin == pytest.approx(84.3, abs=0.3)


def test_phase_margin_rejects_bad_loops():
    frequency = np.logspace(2, 8, 601)
    with pytest.raises(spur.SpurError):
        spur.phase_margin(frequency, -two_pole_loop(1000, 1e3, 1e6, frequency))
    with pytest.raises(spur.SpurError):
        spur.phase_margin(frequency, two_pole_loop(1000, 1e-3, 1e12, frequency) * 0 + 10)
    with pytest.raises(spur.SpurError):
        spur.phase_margin(frequency[::-1], two_pole_loop(1000, 1e3, 1e6, frequency))


def test_charge_mismatch_of_known_pulses():
    # 500 uA for 4 ns against 490 uA for 4 ns: 40 fC in 1.98 pC
    assert spur.charge_mismatch([2.0e-12], [-1.96e-12]) == pytest.approx(2.0202, abs=1e-3)
    assert spur.charge_mismatch([1.96e-12], [-2.0e-12]) == pytest.approx(2.0202, abs=1e-3)
    assert spur.charge_mismatch([2.0e-12], [-2.0e-12]) == 0.0


def test_charge_mismatch_takes_the_worst_level_in_either_order():
    up = [2.0e-12, 2.0e-12, 1.9e-12]
    down = [-2.0e-12, -2.04e-12, -1.9e-12]
    assert spur.charge_mismatch(up, down) == pytest.approx(1.9802, abs=1e-3)
    assert spur.charge_mismatch(up[::-1], down[::-1]) == pytest.approx(1.9802, abs=1e-3)


def test_charge_mismatch_rejects_missing_or_garbled_charges():
    with pytest.raises(spur.SpurError):
        spur.charge_mismatch([], [])
    with pytest.raises(spur.SpurError):
        spur.charge_mismatch([2.0e-12, 2.0e-12], [-2.0e-12])
    with pytest.raises(spur.SpurError):
        spur.charge_mismatch([2.0e-12], [2.0e-12])
    with pytest.raises(spur.SpurError):
        spur.charge_mismatch([np.nan], [-2.0e-12])


def pulse_charge(width, current, reset=200e-12, other=None):
    """Net charge of one PFD pulse through net_charge: current for width plus the reset overlap,
    less the other source's current for the overlap."""
    other = current if other is None else other
    time = np.linspace(0, 10e-9, 20001)
    on = (time > 1e-9) & (time < 1e-9 + width + reset)
    overlap = (time > 1e-9 + width) & (time < 1e-9 + width + reset)
    return spur.net_charge(time, current * on - other * overlap, 0, 10e-9)


def test_charge_of_pfd_pulses_through_net_charge():
    up = pulse_charge(4e-9, 500e-6, other=490e-6)
    down = -pulse_charge(4e-9, 490e-6, other=500e-6)
    assert up == pytest.approx(500e-6 * 4e-9 + 10e-6 * 200e-12, rel=2e-3)
    # (up - dn) (width + 2 reset) against the mean pulse charge
    assert spur.charge_mismatch([up], [down]) == pytest.approx(100 * 10e-6 * 4.4e-9 / (495e-6 * 4e-9), rel=0.01)


def tank(codes, unit=20e-15, fixed=1.1e-12, inductance=2e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * (fixed + unit * np.asarray(codes, dtype=float))))


def test_band_estimate_finds_the_code_of_a_known_tank():
    codes = [0, 10, 20, 31]
    target = float(tank([12.4])[0])
    assert spur.band_estimate(codes, tank(codes), target) == pytest.approx(12.4, abs=1e-6)
    assert spur.band_estimate(codes[::-1], tank(codes)[::-1], target) == pytest.approx(12.4, abs=1e-6)


def test_band_estimate_rejects_a_rising_or_missing_sweep():
    with pytest.raises(spur.SpurError):
        spur.band_estimate([0, 10], tank([10, 0]), 3.2e9)
    with pytest.raises(spur.SpurError):
        spur.band_estimate([4], tank([4]), 3.2e9)
    with pytest.raises(spur.SpurError):
        spur.band_estimate([], [], 3.2e9)


def test_nearest_code_in_either_order():
    codes = [11, 12, 13]
    frequencies = [3.215e9, 3.196e9, 3.177e9]
    assert spur.nearest_code(codes, frequencies, 3.2e9) == 12
    assert spur.nearest_code(codes[::-1], frequencies[::-1], 3.2e9) == 12
    assert spur.nearest_code(codes, frequencies, 3.21e9) == 11
    assert spur.nearest_code(codes[::-1], frequencies[::-1], 3.21e9) == 11


def test_nearest_code_fails_when_the_sweep_misses_the_target():
    with pytest.raises(spur.SpurError):
        spur.nearest_code([11, 12, 13], [3.215e9, 3.196e9, 3.177e9], 3.25e9)
    with pytest.raises(spur.SpurError):
        spur.nearest_code([12], [3.196e9], 3.2e9)


def test_window_frequencies_of_a_stepped_tank():
    first = np.arange(0, 5e-9, 1 / 3.1e9)
    second = first[-1] + np.arange(1, 20) / 3.3e9
    edges = np.concatenate([first, second])
    frequencies = spur.window_frequencies(edges, [(3e-9, 5e-9), (5.5e-9, 7.5e-9)])
    assert frequencies == pytest.approx([3.1e9, 3.3e9], rel=1e-9)


def test_window_frequencies_rejects_empty_or_garbled_edges():
    edges = np.arange(0, 5e-9, 1 / 3.2e9)
    with pytest.raises(spur.SpurError):
        spur.window_frequencies(edges, [(5e-9, 7e-9)])
    with pytest.raises(spur.SpurError):
        spur.window_frequencies(edges[::-1], [(1e-9, 3e-9)])
    with pytest.raises(spur.SpurError):
        spur.window_frequencies([], [(1e-9, 3e-9)])
    with pytest.raises(spur.SpurError):
        spur.window_frequencies(edges, [])


def test_alternating_gain_cancels_a_settling_drift():
    # 100 MHz/V over +-50 mV, and a drift of 2 MHz falling off quadratically over the four windows
    time = np.arange(4)
    drift = 2e6 - 1.2e6 * time + 0.2e6 * time ** 2
    frequencies = 3.2e9 + np.array([-1, 1, -1, 1]) * 100e6 * 0.05 + drift
    assert spur.alternating_gain(frequencies, 0.05) == pytest.approx(100e6, rel=1e-9)
    assert spur.alternating_gain(frequencies, 0.025) == pytest.approx(200e6, rel=1e-9)
    # the same windows started high read the gain with its sign swapped
    swapped = 3.2e9 - np.array([-1, 1, -1, 1]) * 100e6 * 0.05 + drift
    assert spur.alternating_gain(swapped, 0.05) == pytest.approx(-100e6, rel=1e-9)


def test_alternating_gain_rejects_missing_windows():
    with pytest.raises(spur.SpurError):
        spur.alternating_gain([3.19e9, 3.2e9, 3.19e9], 0.05)
    with pytest.raises(spur.SpurError):
        spur.alternating_gain([3.19e9, 3.2e9, np.nan, 3.2e9], 0.05)
    with pytest.raises(spur.SpurError):
        spur.alternating_gain([3.19e9, 3.2e9, 3.19e9, 3.2e9], 0.0)
