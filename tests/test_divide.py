import numpy as np
import pytest

from diavern import divide
from diavern.measure import MeasureError


def edges(frequency, count, delay=0.0):
    return delay + np.arange(count) / frequency


def test_ratio_of_a_divide_by_two_and_by_sixteen():
    clock = edges(1.6e9, 400)
    assert divide.edge_ratio(clock, edges(0.8e9, 150, 10e-12)) == pytest.approx(2.0)
    assert divide.edge_ratio(clock, edges(0.1e9, 20, 10e-12)) == pytest.approx(16.0)
    assert divide.edge_ratio(clock, edges(0.2e9, 40, 10e-12)) == pytest.approx(8.0)


def test_a_missed_clock_edge_breaks_exact_division():
    clock = edges(1.6e9, 200)
    divided = edges(0.8e9, 90, 10e-12)
    assert divide.divides_exactly(clock, divided, 2, 80)
    assert not divide.divides_exactly(clock, divided, 4, 80)
    slipped = np.delete(divided, 40)
    assert not divide.divides_exactly(clock, slipped, 2, 80)
    assert not divide.divides_exactly(clock, divided[:5], 2, 80)
    assert not divide.divides_exactly(clock, [], 2, 1)


def test_division_holds_when_the_delay_lands_on_a_clock_edge():
    clock = edges(1.7e9, 60)
    jitter = np.where(np.arange(25) % 2, 1e-12, -1e-12)
    divided = edges(0.85e9, 25, 3 / 1.7e9) + jitter
    assert divide.divides_exactly(clock, divided, 2, 20)
    assert divide.edge_ratio(clock, divided) == pytest.approx(2.0)
    assert not divide.divides_exactly(clock, np.delete(divided, 10), 2, 20)


def test_clock_must_span_the_divided_periods():
    with pytest.raises(MeasureError):
        divide.edge_ratio(edges(1e9, 10, 5e-9), edges(0.5e9, 20))
    with pytest.raises(MeasureError):
        divide.edge_ratio(edges(1e9, 10), [1e-9])
    with pytest.raises(MeasureError):
        divide.edge_ratio(edges(1e9, 10), [3e-9, 1e-9])
    with pytest.raises(MeasureError):
        divide.edge_ratio([0.0, float("nan"), 2e-9], [0.5e-9, 1.5e-9])


def test_highest_passing_stops_at_the_first_failure():
    frequencies = [1.6e9, 1.9e9, 2.2e9, 2.5e9]
    assert divide.highest_passing(frequencies, [True, True, False, True]) == 1.9e9
    assert divide.highest_passing(frequencies, [True, False, True, True]) == 1.6e9
    assert divide.highest_passing(frequencies, [True] * 4) == 2.5e9
    assert divide.highest_passing(frequencies, [False, True, True, True]) == 0.0
    with pytest.raises(MeasureError):
        divide.highest_passing(frequencies, [True])
    with pytest.raises(MeasureError):
        divide.highest_passing([2e9, 1e9], [True, True])


def test_duty_cycle_of_a_known_square():
    period = 625e-12
    rises = np.arange(20) * period
    assert divide.duty_cycle(rises, rises + 0.3 * period) == pytest.approx(0.3)
    assert divide.duty_cycle(rises, rises + 0.55 * period) == pytest.approx(0.55)
    # falls taken for rises give the complement
    falls = rises + 0.3 * period
    assert divide.duty_cycle(falls, rises[1:]) == pytest.approx(0.7)


def test_duty_cycle_needs_one_fall_in_each_cycle():
    period = 625e-12
    rises = np.arange(10) * period
    falls = rises + 0.5 * period
    with pytest.raises(MeasureError):
        divide.duty_cycle(rises, np.delete(falls, 4))
    with pytest.raises(MeasureError):
        divide.duty_cycle(rises[:2], falls[:2])
    with pytest.raises(MeasureError):
        divide.duty_cycle(rises, np.sort(np.append(falls, falls[3] + 1e-12)))


def comparator_run(threshold=0.9, hysteresis=0.02):
    time = np.linspace(0, 4e-6, 4001)
    ramp = np.where(time < 2e-6, 0.85 + 0.1 * time / 2e-6, 0.95 - 0.1 * (time - 2e-6) / 2e-6)
    output = np.zeros_like(time)
    state = 0.0
    for i, value in enumerate(ramp):
        if state == 0.0 and value > threshold + hysteresis / 2:
            state = 1.2
        elif state == 1.2 and value < threshold - hysteresis / 2:
            state = 0.0
        output[i] = state
    return time, ramp, output


def test_trip_points_of_a_known_hysteresis():
    time, ramp, output = comparator_run()
    rise = divide.trip_point(time, ramp, output, 0.6, "rise", 0, 2e-6)
    fall = divide.trip_point(time, ramp, output, 0.6, "fall", 2e-6, 4e-6)
    assert rise - 0.9 == pytest.approx(0.01, abs=2e-4)
    assert fall - 0.9 == pytest.approx(-0.01, abs=2e-4)
    assert rise - fall == pytest.approx(0.02, abs=4e-4)


def test_trip_point_missing_or_chattering_fails():
    time, ramp, output = comparator_run()
    with pytest.raises(MeasureError):
        divide.trip_point(time, ramp, output, 0.6, "fall", 0, 2e-6)
    chatter = output.copy()
    chatter[3000:3010] = 0.0
    with pytest.raises(MeasureError):
        divide.trip_point(time, ramp, chatter, 0.6, "fall", 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        divide.trip_point(time, ramp[:-1], output, 0.6, "rise", 0, 2e-6)


def test_worst_keeps_the_sign_in_either_order():
    assert divide.worst([3.0, -7.0]) == -7.0
    assert divide.worst([-7.0, 3.0]) == -7.0
    assert divide.worst([7.0, -3.0]) == 7.0
    assert divide.worst([-3.0, 7.0]) == 7.0
    with pytest.raises(MeasureError):
        divide.worst([])
    with pytest.raises(MeasureError):
        divide.worst([1.0, float("nan")])


def test_window_counts_see_only_their_window():
    clock = np.concatenate([edges(3.2e9, 64), edges(2.8e9, 64, 64 / 3.2e9)])
    fast = edges(1.6e9, 32, 5e-12)
    slow = edges(1.4e9, 32, 64 / 3.2e9 + 5e-12)
    divided = np.concatenate([fast, slow])
    assert list(divide.window_counts(clock, divided, 0, 19e-9)) == [2] * 30
    # a divide-by-3 in the second window shows there and only there
    wrong = edges(2.8e9 / 3, 20, 64 / 3.2e9 + 5e-12)
    mixed = np.concatenate([fast, wrong])
    assert np.all(divide.window_counts(clock, mixed, 0, 19e-9) == 2)
    assert np.all(divide.window_counts(clock, mixed, 21e-9, 40e-9) == 3)
    with pytest.raises(MeasureError):
        divide.window_counts(clock, divided, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        divide.window_counts(clock, divided, 50e-9, 60e-9)


def test_both_edges_must_alternate():
    rises = edges(100e6, 5)
    falls = rises + 5e-9
    merged = divide.both_edges(rises, falls)
    assert list(merged) == sorted(list(rises) + list(falls))
    assert list(divide.both_edges(falls[:-1], rises[1:])) == list(merged[1:-1])
    with pytest.raises(MeasureError):
        divide.both_edges(rises, np.delete(falls, 2))
    with pytest.raises(MeasureError):
        divide.both_edges(rises, rises)
    with pytest.raises(MeasureError):
        divide.both_edges(rises, [float("nan")])


def test_half_periods_of_a_divide_by_sixteen():
    clock = edges(1.6e9, 80, 0.1e-9)
    rises = edges(0.1e9, 4, 0.2e-9 + 20e-12)
    merged = divide.both_edges(rises, rises + 5e-9 + 7e-12)
    counts = divide.window_counts(clock, merged, 0, 40e-9)
    assert 2 * divide.cascade_ratio(counts)[0] == pytest.approx(16)
    assert list(counts) == [8] * counts.size


def test_cascade_ratio_multiplies_the_stages():
    assert divide.cascade_ratio([4, 4, 4], [8, 8]) == (32.0, True)
    assert divide.cascade_ratio([8, 8], [4, 4, 4]) == (32.0, True)
    assert divide.cascade_ratio([4, 6, 4], [8, 8]) == (48.0, False)
    assert divide.cascade_ratio([8, 8], [4, 6, 4]) == (48.0, False)
    assert divide.cascade_ratio([4, 4, 2], [8, 8]) == (16.0, False)
    # an uneven pair must not average back to the right ratio
    assert divide.cascade_ratio([3, 5], [8, 8]) == (24.0, False)
    assert divide.cascade_ratio([5, 3], [8, 8]) == (40.0, False)
    assert divide.cascade_ratio([2, 2]) == (2.0, True)
    with pytest.raises(MeasureError):
        divide.cascade_ratio()
    with pytest.raises(MeasureError):
        divide.cascade_ratio([4, 4], [])
    with pytest.raises(MeasureError):
        divide.cascade_ratio([4, float("nan")])


def test_levels_of_a_known_sine():
    time = np.linspace(0, 10e-9, 2001)
    values = 0.9 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    low, high = divide.levels(time, values, 2e-9, 8e-9)
    assert low == pytest.approx(0.6, abs=1e-4)
    assert high == pytest.approx(1.2, abs=1e-4)
    with pytest.raises(MeasureError):
        divide.levels(time, values, 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        divide.levels(time, values[:-1], 2e-9, 8e-9)
    broken = values.copy()
    broken[1000] = float("nan")
    with pytest.raises(MeasureError):
        divide.levels(time, broken, 2e-9, 8e-9)
