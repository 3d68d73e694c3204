import numpy as np
import pytest

from diavern import loopfilter


def test_crossover_of_a_known_loop():
    # 500 uA, 100 MHz/V, N = 32, R = 17.2 k, C1 = 8.9 p, C2 = 0.64 p: 4.0 MHz and 61 degrees
    fc, margin = loopfilter.crossover(500e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12)
    assert fc == pytest.approx(3.99e6, rel=0.01)
    assert margin == pytest.approx(61.0, abs=0.5)


def test_sampling_lag_takes_margin_off():
    fc, plain = loopfilter.crossover(500e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12)
    _, lagged = loopfilter.crossover(500e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12, fref=100e6)
    assert plain - lagged == pytest.approx(360 * fc / 100e6 / 2, abs=0.05)


def test_crossover_scales_with_gain():
    low, _ = loopfilter.crossover(250e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12)
    high, _ = loopfilter.crossover(1000e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12)
    assert low < 3.99e6 < high
    assert high / low == pytest.approx(4.0, rel=0.35)


def test_design_hits_its_target_and_subtracts_the_node():
    r, c1, drawn = loopfilter.design(500e-6, 100e6, 32, 4e6, 14, c_node=0.38e-12)
    fc, margin = loopfilter.crossover(500e-6, 100e6, 32, r, c1, drawn + 0.38e-12)
    assert fc == pytest.approx(4e6, rel=1e-3)
    assert margin == pytest.approx(np.degrees(np.arctan(np.sqrt(15)) - np.arctan(1 / np.sqrt(15))), abs=0.1)
    assert c1 / (drawn + 0.38e-12) == pytest.approx(14)


def test_bad_inputs_fail():
    with pytest.raises(loopfilter.LoopError):
        loopfilter.crossover(-500e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.crossover(500e-6, float("nan"), 32, 17.2e3, 8.9e-12, 0.64e-12)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.design(500e-6, 100e6, 32, 4e6, 14, c_node=1e-9)


def test_sampled_crossover_matches_the_closed_form():
    frequency = np.logspace(5, 8, 61)
    z = loopfilter.impedance(frequency, 17.2e3, 8.9e-12, 0.64e-12)
    fc, margin = loopfilter.crossover_sampled(frequency, z, 500e-6, 100e6, 32, fref=100e6)
    exact_fc, exact_margin = loopfilter.crossover(500e-6, 100e6, 32, 17.2e3, 8.9e-12, 0.64e-12, fref=100e6)
    assert fc == pytest.approx(exact_fc, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=1.0)
    double, _ = loopfilter.crossover_sampled(frequency, z, 1000e-6, 100e6, 32)
    assert double > 1.5 * fc


def test_sampled_crossover_needs_a_crossing_and_clean_data():
    frequency = np.logspace(5, 6, 11)
    z = loopfilter.impedance(frequency, 17.2e3, 8.9e-12, 0.64e-12)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.crossover_sampled(frequency, z, 500e-6, 100e6, 32)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.crossover_sampled(frequency[::-1], z, 500e-6, 100e6, 32)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.crossover_sampled(frequency, z[:-1], 500e-6, 100e6, 32)
    bad = z.copy()
    bad[3] = np.nan
    with pytest.raises(loopfilter.LoopError):
        loopfilter.crossover_sampled(frequency, bad, 500e-6, 100e6, 32)
