import math

import numpy as np
import pytest

from diavern import inplace, moncases, montables
from diavern.inplace import TABLE_SETTINGS
from diavern.montables import CELLS, CMPS

KNOWN = dict(ref=100e-12, sig=95e-12, ref_load=3.0e-12, sig_load=3.2e-12, ref_after=0.2e-12, sig_after=0.35e-12,
             trim0=0.3e-12, trim1=0.8e-12, trim2=2.2e-12, trim3=4.5e-12)


def delays_for(entry):
    return {setting: inplace.path_delays(entry, *setting) for setting in TABLE_SETTINGS}


def alternate_for(entry, loaded):
    """The cell in the alternating pulse: its loads on where the cell ahead's are off, or off
    where they are on."""
    return inplace.path_delays(entry, 0b11 if loaded else 0b00, 8, prior=0b00 if loaded else 0b11)


@pytest.mark.parametrize("loaded", [True, False])
def test_cell_table_recovers_known_entry(loaded):
    table = inplace.cell_table(delays_for(KNOWN), alternate_for(KNOWN, loaded), loaded)
    for key, value in KNOWN.items():
        assert table[key] == pytest.approx(value, abs=1e-18), key
    assert table["ref_spread"] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("loaded", [True, False])
def test_cell_table_keeps_each_path_apart(loaded):
    entry = dict(KNOWN, ref_load=6e-12, sig_load=1e-12, ref_after=0.9e-12, sig_after=0.1e-12)
    table = inplace.cell_table(delays_for(entry), alternate_for(entry, loaded), loaded)
    assert table["ref_load"] == pytest.approx(6e-12) and table["sig_load"] == pytest.approx(1e-12)
    assert table["ref_after"] == pytest.approx(0.9e-12) and table["sig_after"] == pytest.approx(0.1e-12)


def test_cell_table_needs_the_alternating_pulse():
    with pytest.raises(inplace.InPlaceError):
        inplace.cell_table(delays_for(KNOWN), (100e-12,), True)
    with pytest.raises(inplace.InPlaceError):
        inplace.cell_table(delays_for(KNOWN), (math.nan, 95e-12), False)


def test_alternating_pulse_loads_every_other_cell():
    cells, _, _ = montables.topology()
    ahead = inplace.predecessors(cells)
    assert ahead["o1"] is None and ahead["c1"] == "o5" and ahead["f1_1"] == "o5" and ahead["f3_1"] == "c2"
    assert ahead["f3_2"] == "f3_1" and ahead["c8"] == "c7"
    loaded = inplace.alternate_loaded(cells)
    assert [loaded[name] for name in ("o1", "o2", "o5", "c1", "c2")] == [False, True, False, True, False]
    assert [loaded[name] for name in ("f1_1", "f1_2", "f2_1", "f2_2")] == [True, False, False, True]
    assert all(loaded[name] != loaded[before] for name, before in ahead.items() if before)


def test_alternating_pulse_refuses_a_loop():
    cells = {"a": dict(ref_in="rb", sig_in="sb", ref_out="ra", sig_out="sa"),
             "b": dict(ref_in="ra", sig_in="sa", ref_out="rb", sig_out="sb")}
    with pytest.raises(inplace.InPlaceError):
        inplace.alternate_loaded(cells)


@pytest.mark.parametrize("order", [1, -1])
def test_reference_spread_in_either_order(order):
    delays = delays_for(KNOWN)
    ref, sig = delays[(0b00, 0)]
    delays[(0b00, 0)] = (ref + order * 0.2e-12, sig)
    ref, sig = delays[(0b00, 12)]
    delays[(0b00, 12)] = (ref - order * 0.1e-12, sig)
    assert inplace.cell_table(delays, alternate_for(KNOWN, True), True)["ref_spread"] == pytest.approx(0.3e-12)


@pytest.mark.parametrize("change", ["missing", "nan", "negative"])
def test_cell_table_rejects_bad_delays(change):
    delays = delays_for(KNOWN)
    if change == "missing":
        del delays[(0b00, 9)]
    elif change == "nan":
        delays[(0b00, 9)] = (math.nan, 1e-10)
    else:
        delays[(0b00, 9)] = (1e-10, -1e-12)
    with pytest.raises(inplace.InPlaceError):
        inplace.cell_table(delays, alternate_for(KNOWN, False), False)


def flat_tables():
    return {name: dict(KNOWN, sig=KNOWN["ref"]) for name in CELLS}


def test_tap_skews_follow_the_topology():
    tables = flat_tables()
    codes = {name: (0b00, 0) for name in CELLS}
    assert np.allclose(inplace.tap_skews(tables, codes), 0.0)
    # a signal path 1 ps slow in c3 moves every tap of lines 4 to 8, and none before
    tables["c3"]["sig"] += 1e-12
    skews = inplace.tap_skews(tables, codes)
    assert np.allclose(skews[:6], 0.0) and np.allclose(skews[6:], 1e-12)
    # f2_3 moves the tap-4 comparator of line 2 alone
    tables["f2_3"]["sig"] += 2e-12
    skews = inplace.tap_skews(tables, codes)
    assert skews[3] == pytest.approx(2e-12) and skews[2] == pytest.approx(0.0)


def test_tap_skews_with_the_operating_codes():
    tables = flat_tables()
    codes = {name: (0b10 if name in montables.OFFSET else 0b01, 0) for name in CELLS}
    skews = inplace.tap_skews(tables, codes, stage_skew=0.5e-12)
    # five reversed offset cells, one coarse cell a line, two fine cells a tap
    load = KNOWN["sig_load"]
    expected = [0.5e-12 - 5 * KNOWN["ref_load"] + line * load + (2 + 2 * tap) * load
                for line in range(8) for tap in range(2)]
    assert skews == pytest.approx(expected)


def test_tap_skews_at_the_reversed_offset_end():
    tables = flat_tables()
    for name in ("c1", "f1_1"):
        tables[name].update(ref_after=0.4e-12, sig_after=0.5e-12)
    uniform = {name: (0b01, 0) for name in CELLS}
    operating = {name: (0b10 if name in montables.OFFSET else 0b01, 0) for name in CELLS}
    # in a line of like cells the after terms are part of the loads
    assert np.allclose(inplace.tap_skews(tables, uniform), inplace.tap_skews(flat_tables(), uniform))
    # behind the reversed o5, c1 and f1_1 lose their share of the signal load and gain o5's
    # share on the reference path, 0.9 ps off every tap
    shift = inplace.tap_skews(tables, operating) - inplace.tap_skews(flat_tables(), operating)
    assert np.allclose(shift, -0.9e-12)


def test_knob_choices_are_sorted_and_nearest_is_found():
    choices = inplace.knob_choices(KNOWN, (0b00, 8))
    shifts = [shift for _, shift in choices]
    assert shifts == sorted(shifts) and len(choices) == 48
    setting, shift = inplace.nearest_choice(choices, KNOWN["sig_load"])
    assert setting == (0b01, 8) and shift == pytest.approx(KNOWN["sig_load"])
    setting, shift = inplace.nearest_choice(choices, -KNOWN["trim3"])
    assert setting == (0b00, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_lean_zero_known_answer_in_either_order(order):
    skews = np.array([-1.0, -0.4, 0.5, 1.2])[::order] * 1e-12
    leans = 0.1 * (skews * 1e12 - 0.2)
    zero, bracket = inplace.lean_zero(skews, leans)
    assert zero == pytest.approx(0.2e-12)
    assert bracket == pytest.approx((-0.4e-12, 0.5e-12))


@pytest.mark.parametrize("skews, leans", [
    ([0.0, 1e-12], [0.1, 0.2]),
    ([0.0, 1e-12], [-0.1, -0.2]),
    ([0.0, 1e-12], [0.1, -0.2]),
    ([0.0], [0.1]),
    ([0.0, math.nan], [-0.1, 0.1]),
])
def test_lean_zero_rejects_no_bracket_or_garbled_points(skews, leans):
    with pytest.raises(inplace.InPlaceError):
        inplace.lean_zero(skews, leans)


def test_early_estimate_fits_or_uses_the_slope():
    skews = np.array([-1e-12, 2e-12])
    leans = 0.05e12 * (skews - 0.5e-12)
    assert inplace.early_estimate(skews, leans, 1.0, 0.5e-12) == pytest.approx(0.5e-12)
    close = np.array([0.1e-12, 0.2e-12])
    assert inplace.early_estimate(close, 0.05e12 * (close - 0.5e-12), 0.05e12, 0.5e-12) == pytest.approx(0.5e-12)
    with pytest.raises(inplace.InPlaceError):
        inplace.early_estimate(close, [0.1], 0.05e12, 0.5e-12)


STEP = 3e-12
IDEAL = (17 - 2 * np.arange(1, 17)) * STEP


def test_span_error_of_ideal_thresholds_is_quantisation():
    assert inplace.span_error(IDEAL, STEP) == pytest.approx(1.0)


@pytest.mark.parametrize("index", [2, 13])
def test_span_error_finds_a_moved_threshold_anywhere(index):
    levels = IDEAL.copy()
    levels[index] += 0.3 * STEP
    assert inplace.span_error(levels, STEP) == pytest.approx(1.3)


def test_readings_saturate_beyond_the_span():
    readings, errors = inplace.reading_errors(IDEAL, [40 * STEP, -40 * STEP, 0.5 * STEP, 2.5 * STEP], STEP)
    assert list(readings) == [16, -16, 0, 2]
    assert errors == pytest.approx([0.0, 0.0, 0.5, 0.5])


def test_reading_errors_reject_garbled_input():
    with pytest.raises(inplace.InPlaceError):
        inplace.reading_errors(IDEAL, [math.nan], STEP)
    with pytest.raises(inplace.InPlaceError):
        inplace.reading_errors(IDEAL, [0.0], 0.0)
    with pytest.raises(inplace.InPlaceError):
        inplace.span_error([], STEP)


@pytest.mark.parametrize("low_first", [True, False])
def test_code_shares_pick_the_worst_of_each_kind(low_first):
    trims = [8] * len(CELLS)
    offsets = [4] * len(CMPS)
    trims[3 if low_first else 40] = 4
    trims[40 if low_first else 3] = 15
    offsets[0] = 2
    assert inplace.code_shares(trims, offsets) == pytest.approx((1.0, 0.5))


def test_code_shares_reject_out_of_range_or_short_lists():
    with pytest.raises(inplace.InPlaceError):
        inplace.code_shares([16] + [8] * (len(CELLS) - 1), [4] * len(CMPS))
    with pytest.raises(inplace.InPlaceError):
        inplace.code_shares([8] * 3, [4] * len(CMPS))


def test_decode_reads_the_buses():
    sel = sum((0b10 if i < 5 else 0b01) << (2 * i) for i in range(45))
    trim = sum((i % 16) << (4 * i) for i in range(45))
    off = sum((k % 8) << (3 * k) for k in range(16))
    cells, comparators = inplace.decode(f"{sel:x}", f"{trim:x}", f"{off:x}")
    assert cells["o1"] == (0b10, 0) and cells["c1"] == (0b01, 5) and cells["f8_4"] == (0b01, 44 % 16)
    assert comparators["k1"] == 0 and comparators["k16"] == 7


@pytest.mark.parametrize("sel, trim, off", [("zz", "0", "0"), ("3", "0", "0"), ("1" + "0" * 23, "0", "0")])
def test_decode_rejects_garbled_or_impossible_codes(sel, trim, off):
    with pytest.raises(inplace.InPlaceError):
        inplace.decode(sel, trim, off)


CELL = """.subckt moncell_fine ref_in sig_in ref_out sig_out sel1 sel0 trim3 trim2 trim1 trim0 vdd vss
XM19 ssel0 ns ssel0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=5
XM20 ssel0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=5
.ends
"""


def test_case_cells_scale_only_the_named_devices():
    text = moncases.scaled(moncases.subckt(CELL, "moncell_fine"), "moncell_fine", "moncell_fine_span", {"XM19": 1.1})
    assert ".subckt moncell_fine_span " in text
    assert "XM19 ssel0 ns ssel0 vss sg13_lv_nmos w=0.5500u" in text
    assert "XM20 ssel0 sel0 vss vss sg13_lv_nmos w=0.3u" in text
    with pytest.raises(montables.TableError):
        moncases.scaled(moncases.subckt(CELL, "moncell_fine"), "moncell_fine", "x", {"XM99": 1.1})
    with pytest.raises(montables.TableError):
        moncases.subckt(CELL, "moncell_coarse")


def test_deviated_copy_keeps_the_topology(tmp_path):
    cells = tmp_path / "cells.spice"
    netlist = montables.ROOT / "build" / "netlist"
    cells.write_text((netlist / "moncell_fine.spice").read_text() + (netlist / "moncell_coarse.spice").read_text())
    text = moncases.deviated_monitor(cells)
    found, _, _ = montables.topology(text)
    assert found["c3"]["kind"] == "coarse" and found["f2_1"]["kind"] == "fine"
    assert " moncell_coarse_long" in text and text.count(" moncell_fine_span\n") == 4
    assert ".subckt moncell_fine_loads " in text
