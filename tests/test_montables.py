import math

import numpy as np
import pytest

from diavern import montables


def chain_times(base_ref=100e-12, base_sig=96e-12, trims=(0.5e-12, 1.0e-12, 2.2e-12, 4.6e-12),
                ref_load=3.0e-12, sig_load=3.1e-12):
    """Two-cell delays of a chain in every setting, built from known increments."""
    chains = {}
    for kind, scale in (("fine", 1.0), ("coarse", 4.0)):
        for setting, (sel, trim) in montables.SETTINGS.items():
            ref = base_ref + (ref_load * scale if sel & 0b10 else 0.0)
            sig = base_sig + (sig_load * scale if sel & 0b01 else 0.0)
            sig += sum(trims[bit] for bit in range(4) if trim >> bit & 1)
            chains[(kind, setting)] = (ref, sig)
    return chains


def test_topology_follows_the_monitor_level():
    cells, comparators, stage = montables.topology()
    assert len(cells) == 45 and len(comparators) == 16
    assert cells["o1"]["ref_in"] == stage["ref"] and cells["o1"]["sig_in"] == stage["sig"]
    # line j branches after cell 4 + j of the code order (o5, then c1 to c7), as the model assumes
    for line in range(1, 9):
        branch = montables.CELLS[4 + line - 1]
        assert cells[f"f{line}_1"]["ref_in"] == cells[branch]["ref_out"]
        assert comparators[f"k{2 * line - 1}"]["ref"] == cells[f"f{line}_2"]["ref_out"]
        assert comparators[f"k{2 * line}"]["sig"] == cells[f"f{line}_4"]["sig_out"]
    assert [montables.KIND[name] for name in ("o1", "o2", "c8", "f8_4")] == ["fine", "coarse", "coarse", "fine"]


def test_topology_rejects_a_missing_cell():
    text = montables.MONITOR.read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xf3_2 "))
    with pytest.raises(montables.TableError):
        montables.topology(broken)


def test_cell_delays_from_known_arrivals():
    cells = {"a": dict(ref_in="r0", sig_in="s0", ref_out="r1", sig_out="s1"),
             "b": dict(ref_in="r1", sig_in="s1", ref_out="r2", sig_out="s2")}
    arrivals = {"r0": 1.0e-9, "s0": 1.01e-9, "r1": 1.09e-9, "s1": 1.105e-9, "r2": 1.2e-9, "s2": 1.2e-9}
    delays = montables.cell_delays(arrivals, cells)
    assert delays["a"] == pytest.approx((90e-12, 95e-12), abs=1e-18)
    assert delays["b"] == pytest.approx((110e-12, 95e-12), abs=1e-18)


@pytest.mark.parametrize("arrivals", [
    {"r0": 1e-9, "s0": 1e-9, "r1": 1.1e-9},
    {"r0": 1e-9, "s0": 1e-9, "r1": 1.1e-9, "s1": math.nan},
    {"r0": 1e-9, "s0": 1e-9, "r1": 0.9e-9, "s1": 1.1e-9},
])
def test_cell_delays_reject_missing_garbled_or_backward_times(arrivals):
    cells = {"a": dict(ref_in="r0", sig_in="s0", ref_out="r1", sig_out="s1")}
    with pytest.raises(montables.TableError):
        montables.cell_delays(arrivals, cells)


def test_increments_recover_known_loads_and_trims():
    table = montables.increments(chain_times())
    fine, coarse = table["fine"], table["coarse"]
    assert fine["ref_load"] == pytest.approx(3.0e-12) and fine["sig_load"] == pytest.approx(3.1e-12)
    assert coarse["ref_load"] == pytest.approx(12.0e-12) and coarse["sig_load"] == pytest.approx(12.4e-12)
    assert [fine[f"trim{bit}"] for bit in range(4)] == pytest.approx([0.5e-12, 1.0e-12, 2.2e-12, 4.6e-12])
    assert fine["check"] == pytest.approx(0.0, abs=1e-18)
    assert fine["ref_spread"] == pytest.approx(0.0, abs=1e-18)


def test_increments_keep_the_sign_of_each_path():
    # a load that slows the reference path must not read as one on the signal path
    table = montables.increments(chain_times(ref_load=5e-12, sig_load=1e-12))
    assert table["fine"]["ref_load"] == pytest.approx(5e-12)
    assert table["fine"]["sig_load"] == pytest.approx(1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_reference_spread_is_the_range_in_either_order(order):
    chains = chain_times()
    chains[("fine", "trim1")] = (chains[("fine", "trim1")][0] + order * 0.3e-12, chains[("fine", "trim1")][1])
    chains[("fine", "trim2")] = (chains[("fine", "trim2")][0] - order * 0.1e-12, chains[("fine", "trim2")][1])
    assert montables.increments(chains)["fine"]["ref_spread"] == pytest.approx(0.4e-12)


def test_increments_reject_a_missing_or_garbled_chain():
    chains = chain_times()
    del chains[("coarse", "trim2")]
    with pytest.raises(montables.TableError):
        montables.increments(chains)
    chains = chain_times()
    chains[("fine", "off")] = (math.nan, 1e-10)
    with pytest.raises(montables.TableError):
        montables.increments(chains)


def test_element_bases_remove_the_in_place_setting():
    table = montables.increments(chain_times())
    delays = {name: (90e-12, 95e-12) for name in montables.CELLS}
    bases = montables.element_bases(delays, table)
    # in place every cell sits at trim 8, that is bit 3 alone
    assert bases["f2_3"] == pytest.approx((90e-12, 95e-12 - 4.6e-12))
    assert bases["c4"] == pytest.approx((90e-12, 95e-12 - 4.6e-12))
    del delays["o3"]
    with pytest.raises(montables.TableError):
        montables.element_bases(delays, table)


def test_bisection_threshold_adds_the_driver_skew():
    # bracket -1.0 to -0.9 ps on the source, and the driving cell adds +0.3 ps
    level = montables.bisection_threshold(-1.0e-12, -0.9e-12, -0.95e-12, -0.65e-12, 9e-12)
    assert level == pytest.approx(-0.95e-12 + 0.3e-12)


@pytest.mark.parametrize("low, high", [(8.99e-12, 9e-12), (-9e-12, -8.99e-12), (1e-12, 0.5e-12), (math.nan, 1e-12)])
def test_bisection_threshold_rejects_no_flip_or_garbled_bracket(low, high):
    with pytest.raises(montables.TableError):
        montables.bisection_threshold(low, high, 0.0, 0.0, 9e-12)


def parameter_set():
    table = montables.increments(chain_times())
    bases = montables.element_bases({name: (90e-12, 95e-12) for name in montables.CELLS}, table)
    thresholds = np.linspace(6e-12, -4.5e-12, 8)
    inbuf = {"inbuf_ref": 1e-10, "inbuf_sig": 1e-10, "inbuf_cal_ref": 1.2e-10, "inbuf_cal_sig": 1.2e-10}
    return montables.parameters(bases, table, thresholds, 3e-10, inbuf)


def test_parameter_file_round_trip(tmp_path):
    values = parameter_set()
    assert len(values) == 45 * 10 + 16 * 9 + 4
    assert values["c2_ref_after"] == 0.0 and values["f1_1_sig_after"] == 0.0
    assert values["k3_code0"] == pytest.approx(6e-12) and values["k3_code7"] == pytest.approx(-4.5e-12)
    assert values["c2_ref_load"] == pytest.approx(12e-12) and values["f1_1_sig_load"] == pytest.approx(3.1e-12)
    path = tmp_path / "params.txt"
    montables.write(path, values, "test")
    assert path.read_text().splitlines()[0] == "# test"
    back = montables.read(path)
    assert back.keys() == values.keys()
    assert all(back[name] == pytest.approx(values[name], rel=1e-6) for name in values)


def test_parameters_reject_missing_thresholds_or_decision():
    table = montables.increments(chain_times())
    bases = montables.element_bases({name: (90e-12, 95e-12) for name in montables.CELLS}, table)
    inbuf = {"inbuf_ref": 1e-10, "inbuf_sig": 1e-10, "inbuf_cal_ref": 1.2e-10, "inbuf_cal_sig": 1.2e-10}
    with pytest.raises(montables.TableError):
        montables.parameters(bases, table, [1e-12] * 7, 3e-10, inbuf)
    with pytest.raises(montables.TableError):
        montables.parameters(bases, table, [1e-12] * 8, 0.0, inbuf)
    with pytest.raises(KeyError):
        montables.parameters(bases, table, [1e-12] * 8, 3e-10, {"inbuf_ref": 1e-10})


@pytest.mark.parametrize("text", ["a 1.0\nb\n", "a 1.0\na 2.0\n", "a one\n"])
def test_read_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(montables.TableError):
        montables.read(path)


def test_committed_typical_file_has_every_name():
    committed = montables.read(montables.ROOT / "model" / "monitor_params_tt.txt")
    assert committed.keys() == parameter_set().keys()
    first = montables.ROOT.joinpath("model", "monitor_params_tt.txt").read_text().splitlines()[0]
    assert first.startswith("#") and "montables.py" in first
