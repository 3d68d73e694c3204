import numpy as np
import pytest

from diavern import vernier


def test_reading_counts_ones():
    assert vernier.reading([0] * 16) == -16
    assert vernier.reading([1] * 16) == 16
    assert vernier.reading([0] * 8 + [1] * 8) == 0
    assert vernier.reading([0] * 5 + [1] * 11) == 6


@pytest.mark.parametrize("bits", [[1] * 15, [1] * 17, [0] * 15 + [2], None])
def test_reading_rejects_garbled_bits(bits):
    with pytest.raises((vernier.VernierError, TypeError)):
        vernier.reading(bits)


def test_ideal_thresholds_run_from_plus_to_minus_15():
    levels = vernier.ideal_thresholds()
    assert levels[0] == 15 and levels[-1] == -15
    assert np.allclose(np.diff(levels), -2)


def test_thresholds_sign():
    # a tap where the signal already lags by 3 ps flips when fb leads by 3 ps, less the offset
    levels = vernier.thresholds([3.0, -5.0], [0.5, 0.0], 1.0)
    assert levels == pytest.approx([1.0 + 0.5 - 3.0, 1.0 + 5.0])


def test_thresholds_reject_unequal_lengths():
    with pytest.raises(vernier.VernierError):
        vernier.thresholds([1.0, 2.0], [0.0], 0.0)


def test_step_from_fine_line_spans():
    branch = [-40.0, -30.0]
    end = [-28.0, -18.4]
    assert vernier.step(branch, end) == pytest.approx((12.0 + 11.6) / 2 / 4)


@pytest.mark.parametrize("branch, end", [([0.0, 1.0], [4.0]), ([0.0], [-4.0]), ([np.nan], [4.0])])
def test_step_rejects_bad_input(branch, end):
    with pytest.raises(vernier.VernierError):
        vernier.step(branch, end)


def test_inl_of_a_planted_set_in_both_orders():
    # ideal thresholds with one comparator moved by +0.8 step: the fitted line takes 1/16 of
    # the error plus the tilt it causes, and the largest deviation is known in closed form
    levels = vernier.ideal_thresholds()
    planted = levels.copy()
    planted[5] += 0.8
    index = np.arange(16)
    slope, intercept = np.polyfit(index, planted, 1)
    expected = abs(planted[5] - intercept - slope * 5)
    assert 0.7 < expected < 0.8
    assert vernier.inl(planted) == pytest.approx(expected)
    assert vernier.inl(planted[::-1]) == pytest.approx(expected)


def test_inl_ignores_gain_and_offset():
    assert vernier.inl(3.0 + 1.1 * vernier.ideal_thresholds()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, np.nan, 2.0, 3.0], "abc", [[1.0, 2.0], [3.0, 4.0]]])
def test_inl_rejects_garbled_input(values):
    with pytest.raises(vernier.VernierError):
        vernier.inl(values)


def test_bits_from_settled_outputs():
    levels = [0.02] * 5 + [1.19] * 11
    assert vernier.bits(levels, 1.2) == [0] * 5 + [1] * 11
    assert vernier.reading(vernier.bits(levels, 1.2)) == 6


@pytest.mark.parametrize("levels", [[0.02] * 15 + [0.6], [0.02] * 15, [0.02] * 15 + [np.nan], "abc"])
def test_bits_reject_unresolved_or_garbled_outputs(levels):
    with pytest.raises(vernier.VernierError):
        vernier.bits(levels, 1.2)


def test_resolved_at_takes_the_last_output_to_settle():
    time = np.arange(6) * 1.0
    rising = [0.0, 0.3, 0.8, 1.15, 1.2, 1.2]
    falling = [0.6, 0.6, 0.5, 0.3, 0.1, 0.05]
    assert vernier.resolved_at(time, [rising, falling], 1.2) == 4.0
    assert vernier.resolved_at(time, [falling, rising], 1.2) == 4.0
    assert vernier.resolved_at(time, [rising], 1.2) == 3.0


def test_resolved_at_rejects_an_output_off_both_rails():
    with pytest.raises(vernier.VernierError):
        vernier.resolved_at([0.0, 1.0], [[0.0, 0.6]], 1.2)


def test_in_steps_keeps_the_sign():
    assert vernier.in_steps(28.0, 2.8) == pytest.approx(10.0)
    assert vernier.in_steps(-28.0, 2.8) == pytest.approx(-10.0)


@pytest.mark.parametrize("difference, step", [(1.0, 0.0), (1.0, -2.8), (np.nan, 2.8), ("x", 2.8)])
def test_in_steps_rejects_bad_input(difference, step):
    with pytest.raises(vernier.VernierError):
        vernier.in_steps(difference, step)


def test_reading_error_picks_the_worst_case_in_both_orders():
    # reading +10 against 9.75 steps, and reading -8 against -9.75 steps
    plus = [0] * 3 + [1] * 13
    minus = [0] * 12 + [1] * 4
    cases = [(plus, 27.3), (minus, -27.3)]
    for order in (cases, cases[::-1]):
        bit_sets, differences = zip(*order)
        assert vernier.reading_error(bit_sets, differences, 2.8) == pytest.approx(1.75)


def test_reading_error_catches_a_swapped_sign():
    plus = [0] * 3 + [1] * 13
    assert vernier.reading_error([plus], [28.0], 2.8) == pytest.approx(0.0)
    assert vernier.reading_error([plus], [-28.0], 2.8) == pytest.approx(20.0)


@pytest.mark.parametrize("bit_sets, differences", [([[0] * 16], [1.0, 2.0]), ([], []), ([[0] * 15], [1.0]),
                                                   ([[0] * 16], [np.nan])])
def test_reading_error_rejects_garbled_cases(bit_sets, differences):
    with pytest.raises(vernier.VernierError):
        vernier.reading_error(bit_sets, differences, 2.8)
