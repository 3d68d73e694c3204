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
