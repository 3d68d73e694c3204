import numpy as np
import pytest

from diavern import modelsim
from diavern.modelsim import ModelError

TEXT = """band 0.0 16 0.000000 27.000
s 10000.0 0.590000 0.600000
band 26365060.0 24 0.599997 27.000
landing 94655000.0 16 0.599996 0 0
ref 3006863.6700 0.599646
fb 3007063.6720
ref 3016863.6700 0.777309
fb 3017027.2600
"""


def test_records_and_one_record():
    assert modelsim.records(TEXT, "band") == [["0.0", "16", "0.000000", "27.000"],
                                              ["26365060.0", "24", "0.599997", "27.000"]]
    assert modelsim.record(TEXT, "landing")[1] == "16"
    with pytest.raises(ModelError):
        modelsim.record(TEXT, "band")
    with pytest.raises(ModelError):
        modelsim.record(TEXT, "run")


def test_edges_in_seconds():
    reference, feedback = modelsim.edges(TEXT)
    assert reference == pytest.approx([3.0068636700e-6, 3.0168636700e-6])
    assert feedback - reference == pytest.approx([200.002e-12, 163.59e-12])
    with pytest.raises(ModelError):
        modelsim.edges("ref 1.0 0.6\nfb 2.0\n")


def search_samples(period=10e-9, cycles=4000):
    t = np.arange(cycles) * period
    return np.column_stack([t, np.full(cycles, 0.6), np.full(cycles, 0.6)])


def test_search_deviation_in_each_trial_and_not_outside():
    period, trial = 10e-9, 1024 * 10e-9
    samples = search_samples(period)
    ends = [1500 * period, 2600 * period]
    samples[1000, 1] += 0.004          # in the first trial
    samples[2000, 1] -= 0.007          # in the second trial
    samples[100, 1] += 0.3             # the preset, before either trial
    assert modelsim.search_deviation(samples, ends, trial) == pytest.approx(0.007)
    samples[2000, 1] += 0.007
    samples[1000, 1] += 0.005
    assert modelsim.search_deviation(samples, ends, trial) == pytest.approx(0.009)


def test_search_deviation_fails_without_samples():
    with pytest.raises(ModelError):
        modelsim.search_deviation(np.zeros((0, 3)), [1e-6], 1e-5)
    with pytest.raises(ModelError):
        modelsim.search_deviation(search_samples(), [], 1e-5)
    with pytest.raises(ModelError):
        modelsim.search_deviation(search_samples(), [100e-6], 1024e-8)


def ringing(initial=200e-12, cycles=60, offset=0.0):
    k = np.arange(cycles)
    return initial * np.exp(-k / 6) * np.cos(k / 5) + offset


def test_settled_index():
    errors = ringing()
    index = modelsim.settled_index(errors, errors[0])
    assert np.all(np.abs(errors[index:] - np.mean(errors[-5:])) <= 0.05 * 200e-12)
    assert abs(errors[index - 1] - np.mean(errors[-5:])) > 0.05 * 200e-12
    with pytest.raises(ModelError):
        modelsim.settled_index(ringing(cycles=8), 200e-12)


def test_step_error_of_equal_and_shifted_responses():
    transistor = ringing()
    assert modelsim.step_error(transistor, transistor)[0] == 0.0
    assert modelsim.step_error(transistor, transistor + 10e-12)[0] == pytest.approx(5.0)
    # a response of twice the size, or of the other sign, is far out
    assert modelsim.step_error(transistor, 2 * transistor)[0] == pytest.approx(100.0)
    assert modelsim.step_error(transistor, -transistor)[0] == pytest.approx(200.0)


def test_step_error_takes_the_largest_difference_either_way_round():
    transistor = ringing()
    model = transistor.copy()
    model[2] += 12e-12
    model[5] -= 30e-12
    assert modelsim.step_error(transistor, model)[0] == pytest.approx(15.0)
    model = transistor.copy()
    model[2] += 30e-12
    model[5] -= 12e-12
    assert modelsim.step_error(transistor, model)[0] == pytest.approx(15.0)


def test_step_error_ignores_cycles_after_the_settling():
    transistor = ringing()
    _, last = modelsim.step_error(transistor, transistor)
    model = transistor.copy()
    model[last + 3:] += 50e-12
    assert modelsim.step_error(transistor, model)[0] == 0.0


def test_step_error_fails_on_short_or_garbled_input():
    transistor = ringing()
    with pytest.raises(ModelError):
        modelsim.step_error(transistor, transistor[:3])
    garbled = transistor.copy()
    garbled[4] = np.nan
    with pytest.raises(ModelError):
        modelsim.step_error(transistor, garbled)
    with pytest.raises(ModelError):
        modelsim.step_error(ringing(cycles=8), ringing(cycles=8))
