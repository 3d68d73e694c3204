import numpy as np
import pytest

from diavern import tuning
from diavern.measure import MeasureError


def tank(freq, amplitude=0.3, stop=10e-9, step=5e-12, offset=1.2):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * freq * time
    return time, offset + amplitude * np.sin(phase), offset - amplitude * np.sin(phase)


def test_frequency_of_a_known_tone():
    time, positive, negative = tank(3.2e9)
    assert tuning.frequency(time, positive, negative, 2e-9, 9e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_uses_the_difference_not_one_side():
    time, positive, _ = tank(3.2e9)
    flat = np.full_like(time, 1.2)
    assert tuning.frequency(time, positive, flat, 2e-9, 9e-9) == pytest.approx(3.2e9, rel=1e-4)
    swapped = tuning.frequency(time, flat, positive, 2e-9, 9e-9)
    assert swapped == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_counts_only_its_window():
    time = np.arange(0, 10e-9, 5e-12)
    freq = np.where(time < 5e-9, 3.0e9, 3.4e9)
    phase = 2 * np.pi * np.cumsum(freq) * 5e-12
    diff = np.sin(phase)
    assert tuning.frequency(time, diff, 0 * diff, 0.5e-9, 4.5e-9) == pytest.approx(3.0e9, rel=2e-3)
    assert tuning.frequency(time, diff, 0 * diff, 5.5e-9, 9.5e-9) == pytest.approx(3.4e9, rel=2e-3)


def test_frequency_raises_without_oscillation():
    time = np.arange(0, 5e-9, 5e-12)
    flat = np.full_like(time, 1.2)
    with pytest.raises(MeasureError):
        tuning.frequency(time, flat, flat, 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        tuning.frequency(time, flat, flat, 4e-9, 1e-9)
    with pytest.raises(MeasureError):
        tuning.frequency(time[:10], flat, flat, 0, 4e-9)


def test_frequency_of_one_cycle_only_when_asked():
    time, positive, negative = tank(3.2e9)
    period = 1 / 3.2e9
    start = 2e-9 + 0.3 * period
    assert tuning.frequency(time, positive, negative, start, start + 1.9 * period, cycles=1) == pytest.approx(
        3.2e9, rel=1e-4)
    with pytest.raises(MeasureError):
        tuning.frequency(time, positive, negative, start, start + 1.9 * period)
    with pytest.raises(MeasureError):
        tuning.frequency(time, positive, negative, start, start + 0.9 * period, cycles=1)
    with pytest.raises(MeasureError):
        tuning.frequency(time, positive, negative, start, start + 5 * period, cycles=0)


def test_duty_cycle_of_a_pulse_train():
    time = np.arange(0, 10e-9, 1e-12)
    period = 312.5e-12
    clock = np.where((time % period) < 0.4 * period, 1.2, 0.0)
    assert tuning.duty_cycle(time, clock, 0.6, 1e-9, 9e-9) == pytest.approx(0.4, abs=0.01)
    assert tuning.duty_cycle(time, 1.2 - clock, 0.6, 1e-9, 9e-9) == pytest.approx(0.6, abs=0.01)


def test_duty_cycle_raises_on_a_flat_line():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        tuning.duty_cycle(time, np.zeros_like(time), 0.6, 1e-9, 9e-9)


def test_peak_swing_takes_the_larger_excursion():
    time = np.arange(0, 10e-9, 1e-12)
    wave = 1.2 + 0.4 * np.sin(2 * np.pi * 3e9 * time)
    assert tuning.peak_swing(time, wave, 1e-9, 9e-9) == pytest.approx(0.4, rel=1e-3)
    spikes = np.zeros_like(time)
    spikes[5250] = 0.3
    down = tuning.peak_swing(time, wave - spikes, 1e-9, 9e-9)
    up = tuning.peak_swing(time, wave + np.roll(spikes, -500), 1e-9, 9e-9)
    assert down == pytest.approx(0.7, abs=1e-3)
    assert up == pytest.approx(0.7, abs=1e-3)


def bands(count=8, top=3.5e9, step=20e6, tuning_range=60e6, lower_share=1 / 3):
    mid = top - step * np.arange(count)
    return mid - lower_share * tuning_range, mid, mid + (1 - lower_share) * tuning_range


def test_overlaps_of_regular_bands():
    low, _, high = bands()
    overlap = tuning.overlaps(low, high)
    assert overlap.shape == (7,)
    assert overlap == pytest.approx(np.full(7, 40e6))


def test_overlaps_find_a_gap_wherever_it_is():
    low, _, high = bands()
    for k in (0, 6):
        shifted_low, shifted_high = low.copy(), high.copy()
        shifted_low[: k + 1] += 70e6
        shifted_high[: k + 1] += 70e6
        overlap = tuning.overlaps(shifted_low, shifted_high)
        assert overlap.min() == pytest.approx(-30e6)
        assert np.argmin(overlap) == k


def test_overlaps_reject_a_band_that_falls_with_control():
    low, _, high = bands()
    with pytest.raises(MeasureError):
        tuning.overlaps(high, low)
    with pytest.raises(MeasureError):
        tuning.overlaps(low[:3], high)
    with pytest.raises(MeasureError):
        tuning.overlaps(low[:1], high[:1])
    with pytest.raises(MeasureError):
        tuning.overlaps(np.full(8, np.nan), high)


def test_steps_sign_and_share():
    low, mid, high = bands()
    assert tuning.steps(mid) == pytest.approx(np.full(7, 20e6))
    shares = tuning.step_shares(low, mid, high)
    assert shares == pytest.approx(np.full(7, 20 / 60))
    reversed_mid = mid[::-1]
    assert np.all(tuning.steps(reversed_mid) < 0)


def test_step_share_takes_the_narrower_band_in_both_orders():
    low, mid, high = bands()
    for k in (2, 3):
        narrow_high = high.copy()
        narrow_high[k] = low[k] + 30e6
        shares = tuning.step_shares(low, mid, narrow_high)
        assert shares.max() == pytest.approx(20 / 30)


def test_landing_margins():
    volts = np.array([0.3, 0.6, 0.9])
    low, mid, high = bands(lower_share=0.5)
    margins = tuning.landing_margins(volts, low, mid, high)
    # a 20 MHz step on a straight 100 MHz/V band moves the control 0.2 V
    assert margins == pytest.approx(np.full(7, 0.6 - 0.2 - 0.05), abs=1e-6)
    wide = tuning.landing_margins(volts, low, mid, high, guard=0.1)
    assert wide == pytest.approx(margins - 0.05, abs=1e-6)
    # bent bands: 20 MHz below mid and 40 MHz above, so the step down lands at mid
    low, mid, high = bands()
    margins = tuning.landing_margins(volts, low, mid, high)
    assert margins == pytest.approx(np.full(7, 0.9 - 0.05 - 0.6), abs=1e-6)
    high[4] = mid[4] + 1e6
    assert tuning.landing_margins(volts, low, mid, high).min() < 0
    with pytest.raises(MeasureError):
        tuning.landing_margins(volts[::-1], low, mid, high)


def test_nearest_band_and_its_control():
    volts = np.array([0.3, 0.6, 0.9])
    low, mid, high = bands()
    band, vctrl = tuning.nearest_band(volts, low, mid, high, 3.448e9)
    assert band == 3
    assert vctrl == pytest.approx(0.6 + 0.3 * 8e6 / 40e6)
    band, vctrl = tuning.nearest_band(volts, low, mid, high, 3.415e9)
    assert band == 4
    assert vctrl == pytest.approx(0.6 - 0.3 * 5e6 / 20e6)
    band, vctrl = tuning.nearest_band(volts, low, mid, high, 3.6e9)
    assert band == 0
    assert vctrl == pytest.approx(0.9)


def test_kvco_sign_and_scale():
    assert tuning.kvco(3.2e9, 3.205e9, 0.575, 0.625) == pytest.approx(100e6)
    assert tuning.kvco(3.205e9, 3.2e9, 0.625, 0.575) == pytest.approx(100e6)
    assert tuning.kvco(3.205e9, 3.2e9, 0.575, 0.625) == pytest.approx(-100e6)
    with pytest.raises(MeasureError):
        tuning.kvco(3.2e9, 3.205e9, 0.6, 0.6)


def test_halves():
    assert tuning.halves(3.4e9, 1.7e9)
    assert not tuning.halves(3.4e9, 3.4e9)
    assert not tuning.halves(3.4e9, 1.2e9)
    with pytest.raises(MeasureError):
        tuning.halves(0, 1.7e9)


def ramped_node(capacitance, ripple, start=10e-9, stop=18e-9, low=0.55, high=0.65, freq=3.2e9, end=22e-9):
    time = np.arange(0, end, 2e-12)
    volts = np.interp(time, [start, stop], [low, high])
    slope = np.where((time > start) & (time < stop), (high - low) / (stop - start), 0.0)
    phase = 2 * np.pi * freq * time
    current = capacitance * slope + ripple * np.sin(2 * phase + 0.3)
    return time, current, volts + 0.01 * np.cos(2 * phase), np.sin(phase), -np.sin(phase)


def test_ramp_capacitance_of_a_known_node():
    time, current, volts, positive, negative = ramped_node(300e-15, 0.0)
    value = tuning.ramp_capacitance(time, current, volts, positive, negative, (6e-9, 10e-9), (18e-9, 22e-9))
    assert value == pytest.approx(300e-15, rel=1e-3)


def test_ramp_capacitance_rejects_the_oscillation_current():
    # 1 mA of second-harmonic current against 3.75 uA from the ramp
    time, current, volts, positive, negative = ramped_node(300e-15, 1e-3)
    value = tuning.ramp_capacitance(time, current, volts, positive, negative, (6e-9, 10e-9), (18e-9, 22e-9))
    assert value == pytest.approx(300e-15, rel=0.02)


def test_ramp_capacitance_in_both_directions():
    time, current, volts, positive, negative = ramped_node(450e-15, 0.0, low=0.65, high=0.55)
    value = tuning.ramp_capacitance(time, current, volts, positive, negative, (6e-9, 10e-9), (18e-9, 22e-9))
    assert value == pytest.approx(450e-15, rel=1e-3)
    time, current, volts, positive, negative = ramped_node(200e-15, 0.0)
    value = tuning.ramp_capacitance(time, current, volts, positive, negative, (6e-9, 10e-9), (18e-9, 22e-9))
    assert value == pytest.approx(200e-15, rel=1e-3)


def test_ramp_capacitance_raises_without_a_ramp_or_an_oscillation():
    time, current, volts, positive, negative = ramped_node(300e-15, 0.0)
    flat = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        tuning.ramp_capacitance(time, current, flat, positive, negative, (6e-9, 10e-9), (18e-9, 22e-9))
    with pytest.raises(MeasureError):
        tuning.ramp_capacitance(time, current, volts, flat, flat, (6e-9, 10e-9), (18e-9, 22e-9))
    with pytest.raises(MeasureError):
        tuning.ramp_capacitance(time, current, volts, positive, negative, (18e-9, 22e-9), (6e-9, 10e-9))
    with pytest.raises(MeasureError):
        tuning.ramp_capacitance(time[:-1], current, volts, positive, negative, (6e-9, 10e-9), (18e-9, 22e-9))


def kicked_tank(growth, freq=3.0e9, start=1e-3, limit=0.3, stop=16e-9, step=5e-12):
    """Tank nodes after a kick: the envelope grows or decays at growth per second, up to limit."""
    time = np.arange(0, stop, step)
    envelope = np.minimum(start * np.exp(growth * time), limit)
    wave = envelope * np.sin(2 * np.pi * freq * time)
    return time, 1.2 + wave / 2, 1.2 - wave / 2


def test_cycle_amplitudes_of_a_steady_tone():
    time, positive, negative = kicked_tank(0.0, start=0.25)
    peaks = tuning.cycle_amplitudes(time, positive, negative, 2e-9, 6e-9)
    assert peaks.size == 11
    assert peaks == pytest.approx(np.full(11, 0.25), rel=1e-3)
    flat = np.full_like(time, 1.2)
    assert tuning.cycle_amplitudes(time, flat, flat, 2e-9, 6e-9).size == 0


def test_a_live_oscillator_is_told_from_a_ringing_tank():
    kick, window = (0.0, 0.6e-9), (6e-9, 8e-9)
    assert tuning.oscillates(*kicked_tank(1.5e9), kick, window)
    assert tuning.oscillates(*kicked_tank(0.0), kick, window)
    # ringing down at the loss of a tank with Q 10: a frequency would still read from it
    dead = kicked_tank(-np.pi * 3.0e9 / 10)
    assert tuning.frequency(dead[0], dead[1], dead[2], *window) == pytest.approx(3.0e9, rel=1e-3)
    assert not tuning.oscillates(*dead, kick, window)
    # a tank that swings far more than the kick left but halves across the window
    time, positive, negative = kicked_tank(0.0)
    envelope = np.interp(time, [0, 1e-9, 6e-9, 8e-9], [1e-3, 0.3, 0.3, 0.15])
    wave = envelope * np.sin(2 * np.pi * 3.0e9 * time)
    assert not tuning.oscillates(time, 1.2 + wave / 2, 1.2 - wave / 2, kick, window)
    assert tuning.oscillates(time, 1.2 + wave / 2, 1.2 - wave / 2, kick, (5e-9, 6e-9))
    time, positive, _ = kicked_tank(0.0)
    flat = np.full_like(time, 1.2)
    assert not tuning.oscillates(time, flat + 1e-3 * (time < 0.5e-9), flat, kick, window)


def test_oscillates_rejects_a_garbled_run():
    time, positive, negative = kicked_tank(1.5e9)
    with pytest.raises(MeasureError):
        tuning.oscillates(time[:-1], positive, negative, (0.0, 0.6e-9), (6e-9, 8e-9))
    with pytest.raises(MeasureError):
        tuning.oscillates(time, positive, negative, (6e-9, 8e-9), (0.0, 0.6e-9))
    bad = positive.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        tuning.oscillates(time, bad, negative, (0.0, 0.6e-9), (6e-9, 8e-9))
    flat = np.full_like(time, 1.2)
    with pytest.raises(MeasureError):
        tuning.oscillates(time, flat, flat, (0.0, 0.6e-9), (6e-9, 8e-9))


def admittances(negative, loss=3e-3, inductance=2e-9, capacitance=1.2e-12, pair_capacitance=0.3e-12):
    frequency = np.linspace(2.4e9, 4.0e9, 41)
    omega = 2 * np.pi * frequency
    pair = -negative + 1j * omega * pair_capacitance
    tank = loss + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return frequency, tank + pair, pair


def test_startup_margin_of_a_known_tank():
    resonance = 1 / (2 * np.pi * np.sqrt(2e-9 * 1.5e-12))
    for negative, expected in ((6e-3, 2.0), (3e-3, 1.0), (1.5e-3, 0.5)):
        margin, found = tuning.startup_margin(*admittances(negative))
        assert margin == pytest.approx(expected, rel=1e-6)
        assert found == pytest.approx(resonance, rel=2e-3)


def test_startup_margin_sign_and_swapped_inputs():
    frequency, total, pair = admittances(-6e-3)
    margin, _ = tuning.startup_margin(frequency, total, pair)
    assert margin == pytest.approx(-2.0)
    frequency, total, pair = admittances(6e-3)
    with pytest.raises(MeasureError):
        tuning.startup_margin(frequency, pair, total)


def test_startup_margin_rejects_a_missing_resonance_or_garbled_sweep():
    frequency, total, pair = admittances(6e-3)
    with pytest.raises(MeasureError):
        tuning.startup_margin(frequency[:10], total[:10], pair[:10])
    with pytest.raises(MeasureError):
        tuning.startup_margin(frequency[::-1], total[::-1], pair[::-1])
    with pytest.raises(MeasureError):
        tuning.startup_margin(frequency, total[:-1], pair)
    bad = total.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        tuning.startup_margin(frequency, bad, pair)
    # a loss taken up entirely by the pair leaves no tank loss to compare with
    with pytest.raises(MeasureError):
        tuning.startup_margin(frequency, total - 3e-3, pair)


def divided(ratios, period=1 / 3.2e9, delay=130e-12, start=2e-9):
    """Tank crossings and the divided edges of a divider taking the given ratios in turn."""
    tank = start + period * np.arange(sum(ratios) + 80)
    index = np.concatenate(([0], np.cumsum(ratios))) + 10
    return tank, tank[index] + delay


def test_feedback_counts_of_a_divider_by_32():
    tank, feedback = divided([32, 32, 32])
    assert list(tuning.feedback_counts(tank, feedback)) == [32, 32, 32]
    assert tuning.divides_by(tuning.feedback_counts(tank, feedback), 32)
    # a delay that puts every feedback edge on a tank crossing, with a little jitter
    tank, feedback = divided([32, 32, 32], delay=0.0)
    feedback = feedback + np.array([0.3e-12, -0.3e-12, 0.2e-12, -0.2e-12])
    assert list(tuning.feedback_counts(tank, feedback)) == [32, 32, 32]


def test_feedback_counts_find_a_miscount_in_either_order():
    for ratios in ([32, 48], [48, 32]):
        tank, feedback = divided(ratios)
        counts = tuning.feedback_counts(tank, feedback)
        assert sorted(counts) == [32, 48]
        assert not tuning.divides_by(counts, 32)
    tank, feedback = divided([48, 48])
    assert list(tuning.feedback_counts(tank, feedback)) == [48, 48]
    assert tuning.divides_by(tuning.feedback_counts(tank, feedback), 48)


def test_feedback_counts_without_a_whole_period_or_with_garbled_edges():
    tank, feedback = divided([32])
    assert tuning.feedback_counts(tank, feedback[:1]).size == 0
    assert not tuning.divides_by(tuning.feedback_counts(tank, feedback[:1]), 32)
    assert not tuning.divides_by([], 32)
    with pytest.raises(MeasureError):
        tuning.feedback_counts(tank, feedback[::-1])
    with pytest.raises(MeasureError):
        tuning.feedback_counts(tank[40:], feedback)
    bad = feedback.copy()
    bad[0] = np.nan
    with pytest.raises(MeasureError):
        tuning.feedback_counts(tank, bad)


def test_tank_swings_about_the_mean_of_whole_cycles():
    time = np.arange(0, 10e-9, 2e-12)
    phase = 2 * np.pi * 3.1e9 * time
    # a second harmonic puts the downward peak 0.48 and the upward 0.40 from 1.2 V
    wave = 0.44 * np.sin(phase) + 0.04 * np.cos(2 * phase)
    positive, negative = 1.2 + wave, 1.2 - 0.5 * wave
    for stop in (6.0e-9, 6.1e-9, 6.25e-9):
        first, second = tuning.tank_swings(time, positive, negative, 2e-9, stop)
        assert first == pytest.approx(0.48, abs=1e-3)
        assert second == pytest.approx(0.24, abs=1e-3)
    assert tuning.tank_swings(time, negative, positive, 2e-9, 6e-9) == pytest.approx((0.24, 0.48), abs=1e-3)
    # the mean of a window that ends inside a cycle reads the same node 6 mV high
    assert tuning.peak_swing(time, positive, 2e-9, 6.0e-9) > 0.485


def test_tank_swings_need_a_whole_cycle():
    time = np.arange(0, 10e-9, 2e-12)
    flat = np.full_like(time, 1.2)
    with pytest.raises(MeasureError):
        tuning.tank_swings(time, flat, flat, 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        tuning.tank_swings(time[:-1], flat, flat, 2e-9, 6e-9)


def enveloped(points, freq=3.0e9, stop=12e-9, step=5e-12):
    """Tank nodes with a differential envelope through the given (time, amplitude) points."""
    time = np.arange(0, stop, step)
    envelope = np.interp(time, *zip(*points))
    wave = envelope * np.sin(2 * np.pi * freq * time)
    return time, 1.2 + wave / 2, 1.2 - wave / 2


def test_a_band_that_holds_its_swing_is_told_from_one_that_decays():
    steady = enveloped([(0, 0.6), (12e-9, 0.6)])
    assert tuning.sustains(*steady, 2e-9, 10e-9)
    rising = enveloped([(0, 0.3), (12e-9, 0.6)])
    assert tuning.sustains(*rising, 2e-9, 10e-9)
    # decay of a tank with Q 10 from the swing the band before left, 8 ns after the switch
    time = np.arange(0, 12e-9, 5e-12)
    wave = 0.6 * np.exp(-np.pi * 3.0e9 * time / 10) * np.sin(2 * np.pi * 3.0e9 * time)
    assert not tuning.sustains(time, 1.2 + wave / 2, 1.2 - wave / 2, 2e-9, 10e-9)
    assert not tuning.sustains(*enveloped([(0, 0.6), (12e-9, 0.3)]), 2e-9, 10e-9)


def test_sustains_holds_every_cycle_to_the_first():
    # 15% below the first cycle passes at 0.8 and fails at 0.9, wherever the dip lies
    for dip in (3e-9, 9e-9):
        wave = enveloped([(0, 0.6), (dip - 1e-9, 0.6), (dip, 0.51), (dip + 1e-9, 0.6), (12e-9, 0.6)])
        assert tuning.sustains(*wave, 2e-9, 10e-9)
        assert not tuning.sustains(*wave, 2e-9, 10e-9, hold=0.9)
    time, positive, negative = enveloped([(0, 0.6), (12e-9, 0.6)])
    flat = np.full_like(time, 1.2)
    assert not tuning.sustains(time, flat, flat, 2e-9, 10e-9)


def test_sustains_rejects_a_garbled_run():
    time, positive, negative = enveloped([(0, 0.6), (12e-9, 0.6)])
    with pytest.raises(MeasureError):
        tuning.sustains(time[:-1], positive, negative, 2e-9, 10e-9)
    bad = negative.copy()
    bad[500] = np.nan
    with pytest.raises(MeasureError):
        tuning.sustains(time, positive, bad, 2e-9, 10e-9)
    with pytest.raises(MeasureError):
        tuning.sustains(time, positive, negative, 10e-9, 2e-9)


def test_overlapping_counts_take_every_period_over_a_span():
    tank, feedback = divided([32, 32, 32])
    period = 32 / 3.2e9
    inside = feedback[1] + 0.4 * period
    assert list(tuning.overlapping_counts(tank, feedback, inside, inside + 0.2 * period)) == [32]
    assert list(tuning.overlapping_counts(tank, feedback, inside - 0.6 * period, inside)) == [32, 32]
    assert list(tuning.overlapping_counts(tank, feedback, feedback[0] - 1e-9, feedback[-1] + 1e-9)) == [32] * 3
    # a span that ends on an edge does not reach the period that starts there
    assert list(tuning.overlapping_counts(tank, feedback, feedback[1] - 1e-9, feedback[1])) == [32]
    assert list(tuning.overlapping_counts(tank, feedback, feedback[1], feedback[1] + 1e-9)) == [32]


def test_overlapping_counts_find_a_miscount_in_either_order():
    for ratios in ([32, 48], [48, 32]):
        tank, feedback = divided(ratios)
        first = (feedback[0] + feedback[1]) / 2
        second = (feedback[1] + feedback[2]) / 2
        assert list(tuning.overlapping_counts(tank, feedback, first, first + 1e-9)) == [ratios[0]]
        assert list(tuning.overlapping_counts(tank, feedback, second, second + 1e-9)) == [ratios[1]]
        assert sorted(tuning.overlapping_counts(tank, feedback, first, second)) == [32, 48]


def test_overlapping_counts_without_a_whole_period_or_with_garbled_edges():
    tank, feedback = divided([32, 32])
    assert tuning.overlapping_counts(tank, feedback, feedback[0] - 2e-9, feedback[0] - 1e-9).size == 0
    assert tuning.overlapping_counts(tank, feedback, feedback[-1] + 1e-9, feedback[-1] + 2e-9).size == 0
    assert tuning.overlapping_counts(tank, feedback[:1], 0, 1).size == 0
    with pytest.raises(MeasureError):
        tuning.overlapping_counts(tank, feedback[::-1], feedback[0], feedback[-1])
    with pytest.raises(MeasureError):
        tuning.overlapping_counts(tank, feedback, feedback[-1], feedback[0])
    bad = feedback.copy()
    bad[1] = np.nan
    with pytest.raises(MeasureError):
        tuning.overlapping_counts(tank, bad, feedback[0], feedback[-1])


def test_sustains_needs_the_floor_as_well():
    # a tank rung down to 1 mV holds its tiny swing but stays below a floor set from the kick
    tiny = enveloped([(0, 1e-3), (12e-9, 1e-3)])
    assert tuning.sustains(*tiny, 2e-9, 10e-9)
    assert not tuning.sustains(*tiny, 2e-9, 10e-9, floor=2e-3)
    assert tuning.sustains(*tiny, 2e-9, 10e-9, floor=0.5e-3)


def test_kick_swing_of_a_known_kick():
    # the last peak of a 3 GHz tone growing from 2 mV before 0.6 ns lies near 7/12 ns
    time, positive, negative = kicked_tank(1.5e9, start=2e-3)
    assert tuning.kick_swing(time, positive, negative, (0.0, 0.6e-9)) == pytest.approx(
        2e-3 * np.exp(1.5e9 * 7 / 12 * 1e-9), rel=5e-3)
    assert tuning.kick_swing(time, negative, positive, (0.0, 0.6e-9)) == pytest.approx(
        tuning.kick_swing(time, positive, negative, (0.0, 0.6e-9)))
    flat = np.full_like(time, 1.2)
    with pytest.raises(MeasureError):
        tuning.kick_swing(time, flat, flat, (0.0, 0.6e-9))
    with pytest.raises(MeasureError):
        tuning.kick_swing(time, positive, negative, (0.6e-9, 0.0))
    with pytest.raises(MeasureError):
        tuning.kick_swing(time[:-1], positive, negative, (0.0, 0.6e-9))
