import numpy as np
import pytest

from diavern import measure


def square(frequency, delay, stop, step=1e-12, high=1.2):
    time = np.arange(0.0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, high, 0.0) * (time >= delay)


def sine(frequency, stop, points_per_cycle=50, phase=0.0):
    time = np.arange(0.0, stop, 1.0 / (frequency * points_per_cycle))
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_rising_and_falling_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(time, values, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_frequency_of_a_sine_is_exact_to_a_part_in_a_thousand():
    time, values = sine(3.2e9, 20e-9)
    edges = measure.crossings(time, values, 0.0, "rise")
    assert measure.mean_frequency(edges) == pytest.approx(3.2e9, rel=1e-3)


def test_differential_crossing_follows_the_sign_of_the_pair():
    time, positive = sine(1e9, 5e-9)
    negative = -positive
    rising = measure.differential(time, positive, negative, "rise")
    falling = measure.differential(time, negative, positive, "rise")
    assert rising[0] < falling[0]
    assert falling[0] - rising[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_repeated_time_points_are_dropped_and_backward_time_fails():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    values = np.array([0.0, 0.5, 0.6, 1.0])
    assert measure.crossings(time, values, 0.8, "rise") == pytest.approx([1.5])
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_garbled_or_missing_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1.0, 2.0])


def test_phase_error_sign_follows_the_feedback_edge():
    reference = np.arange(10) * 10e-9
    late = reference + 30e-12
    early = reference - 45e-12
    _, error = measure.pair_edges(reference, late, 5e-9)
    assert error == pytest.approx(np.full(10, 30e-12))
    _, error = measure.pair_edges(reference, early, 5e-9)
    assert error == pytest.approx(np.full(10, -45e-12))
    _, error = measure.pair_edges(late, reference, 5e-9)
    assert error == pytest.approx(np.full(10, -30e-12))


def test_pairs_outside_the_window_are_dropped():
    reference = np.array([0.0, 10e-9, 20e-9])
    feedback = np.array([0.1e-9, 16e-9, 20.2e-9])
    times, error = measure.pair_edges(reference, feedback, 1e-9)
    assert times == pytest.approx([0.0, 20e-9])
    assert error == pytest.approx([0.1e-9, 0.2e-9])
    with pytest.raises(measure.MeasureError):
        measure.pair_edges(reference, [], 1e-9)


def test_counts_between_reference_edges():
    reference = np.arange(4) * 10e-9
    fast = np.arange(0, 40e-9, 10e-9 / 32) + 1e-12
    assert list(measure.counts_between(reference, fast)) == [32, 32, 32]
    fast_double = np.arange(0, 40e-9, 10e-9 / 64) + 1e-12
    assert list(measure.counts_between(reference, fast_double)) == [64, 64, 64]
    with pytest.raises(measure.MeasureError):
        measure.counts_between([1.0], fast)


def locked_run(cycles, slip_at=None, error=10e-12):
    reference = np.arange(cycles + 1) * 10e-9
    fast = list(np.arange(0, cycles * 10e-9, 10e-9 / 32) + 1e-12)
    if slip_at is not None:
        fast.remove(fast[slip_at * 32 + 5])
    feedback = reference + error
    return reference, feedback, np.array(fast)


def test_held_cycles_counts_back_from_the_end():
    reference, feedback, fast = locked_run(30)
    assert measure.held_cycles(reference, feedback, fast, 32, 50e-12) == 30
    reference, feedback, fast = locked_run(30, slip_at=9)
    assert measure.held_cycles(reference, feedback, fast, 32, 50e-12) == 20
    reference, feedback, fast = locked_run(30, error=-60e-12)
    assert measure.held_cycles(reference, feedback, fast, 32, 50e-12) == 0
    reference, feedback, fast = locked_run(30, error=60e-12)
    assert measure.held_cycles(reference, feedback, fast, 32, 50e-12) == 0


def test_held_cycles_needs_the_count_exact():
    reference, feedback, fast = locked_run(30)
    assert measure.held_cycles(reference, feedback, fast, 16, 50e-12) == 0


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 2e-3, 4e-3)
    assert measure.average_power(time, current, 1.2) == pytest.approx(3.6e-3, rel=1e-2)
    assert measure.average_power(time, -current, 1.2) == pytest.approx(-3.6e-3, rel=1e-2)


def test_ramp_admittance_separates_capacitance_and_a_resistive_branch():
    time = np.linspace(0, 4e-9, 4001)
    voltage = 0.5 + 0.05 * time / 4e-9
    slope = 0.05 / 4e-9
    current = 0.6e-12 * slope + (voltage - 0.5) / 17.4e3
    ripple = 20e-6 * np.sin(2 * np.pi * 6.4e9 * time)
    capacitance, conductance = measure.ramp_admittance(time, current + ripple, voltage, 0.0, 4e-9)
    assert capacitance == pytest.approx(0.6e-12, rel=0.02)
    assert conductance == pytest.approx(1 / 17.4e3, rel=0.1)
    doubled, _ = measure.ramp_admittance(time, 2 * current, voltage, 0.0, 4e-9)
    assert doubled == pytest.approx(1.2e-12, rel=0.02)


def test_ramp_admittance_fails_on_a_short_window_or_a_wrong_sign():
    time = np.linspace(0, 4e-9, 4001)
    voltage = 0.5 + 0.05 * time / 4e-9
    current = 0.6e-12 * 0.05 / 4e-9 * np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.ramp_admittance(time, current, voltage, 1e-9, 1.001e-9)
    with pytest.raises(measure.MeasureError):
        measure.ramp_admittance(time, -current, voltage, 0.0, 4e-9)


def test_ramp_admittance_averages_out_a_large_ripple():
    time = np.arange(0, 4e-9, 2e-12)
    voltage = 0.5 + 0.05 * np.clip((time - 1e-9) / 2e-9, 0, 1)
    current = 0.6e-12 * np.gradient(voltage, time) + 200e-6 * np.sin(2 * np.pi * 6.4e9 * time)
    capacitance, _ = measure.ramp_admittance(time, current, voltage, 1.3e-9, 2.7e-9, period=1 / 3.2e9)
    assert capacitance == pytest.approx(0.6e-12, rel=0.05)
    with pytest.raises(measure.MeasureError):
        measure.ramp_admittance(time, current, voltage, 1.3e-9, 2.7e-9, period=0.0)
