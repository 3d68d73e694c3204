import numpy as np
import pytest

from diavern.bankstep import step_dnl
from diavern.measure import MeasureError


def test_even_steps_have_no_departure():
    dnl, lsb = step_dnl(100e-15 + 30e-15 * np.arange(32))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(30e-15)


def test_one_short_step_is_found():
    caps = 100e-15 + 30e-15 * np.arange(32)
    caps[16:] -= 15e-15
    dnl, lsb = step_dnl(caps)
    assert lsb == pytest.approx((caps[-1] - caps[0]) / 31)
    assert dnl == pytest.approx(1 - 15e-15 / lsb, rel=1e-9)


def test_long_and_short_steps_in_either_order():
    caps = 30e-15 * np.arange(8.0)
    low, high = caps.copy(), caps.copy()
    low[3:] += 12e-15
    low[5:] -= 6e-15
    high[3:] -= 6e-15
    high[5:] += 12e-15
    assert step_dnl(low)[0] == pytest.approx(step_dnl(high)[0])
    lsb = 216e-15 / 7
    assert step_dnl(low)[0] == pytest.approx((42e-15 - lsb) / lsb, rel=1e-9)


def test_falling_step_counts_past_one_lsb():
    caps = 30e-15 * np.arange(8.0)
    caps[4:] -= 40e-15
    assert step_dnl(caps)[0] > 1


def test_bank_that_does_not_rise_fails():
    with pytest.raises(MeasureError):
        step_dnl(np.full(32, 1e-12))
    with pytest.raises(MeasureError):
        step_dnl(1e-12 - 30e-15 * np.arange(32))


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        step_dnl([1e-12, 1.03e-12])
    caps = 30e-15 * np.arange(32.0)
    caps[7] = np.nan
    with pytest.raises(MeasureError):
        step_dnl(caps)
    with pytest.raises(MeasureError):
        step_dnl(np.ones((4, 8)))
