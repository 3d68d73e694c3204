import math
from pathlib import Path

import pytest

from diavern import modelsim
from diavern.modelsim import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIMULATORS = ("icarus", "verilator")
COMPARATORS = 16

CELLS = [f"o{i}" for i in range(1, 6)] + [f"c{i}" for i in range(1, 9)]
CELLS += [f"f{line}_{n}" for line in range(1, 9) for n in range(1, 5)]

# made-up monitor in ps, with equal cells and thresholds 2 ps apart
CELL = 20.0
REF_LOAD = 3.0
SIG_LOAD = 5.0
TRIM_BIT0 = 0.25
# shares of a load that the cell ahead's load adds, on the cells of the loaded scenario alone
AFTER = {"o2_ref_after": 0.6, "f2_1_sig_after": 1.0, "f2_2_sig_after": 1.25}
INBUF = 50.0
INBUF_CAL_REF = 60.0
INBUF_CAL_SIG = 64.0
WINDOW = 500.0


def threshold(k, code):
    return 2.0 * k - 15.0 + 0.5 * (code - 4)


def decision(k):
    # the odd comparators decide sooner, so that their outputs come out of order
    return 300.0 + 90.0 * k - 160.0 * (k % 2)


def monitor_values():
    values = {}
    for cell in CELLS:
        values.update({f"{cell}_ref": CELL * 1e-12, f"{cell}_sig": CELL * 1e-12,
                       f"{cell}_ref_load": REF_LOAD * 1e-12, f"{cell}_sig_load": SIG_LOAD * 1e-12})
        for path in ("ref", "sig"):
            values[f"{cell}_{path}_after"] = AFTER.get(f"{cell}_{path}_after", 0.0) * 1e-12
        values.update({f"{cell}_trim{b}": TRIM_BIT0 * 2**b * 1e-12 for b in range(4)})
    for k in range(COMPARATORS):
        values.update({f"k{k + 1}_code{c}": threshold(k, c) * 1e-12 for c in range(8)})
        values[f"k{k + 1}_delay"] = decision(k) * 1e-12
    values.update(inbuf_ref=INBUF * 1e-12, inbuf_sig=INBUF * 1e-12, inbuf_cal_ref=INBUF_CAL_REF * 1e-12,
                  inbuf_cal_sig=INBUF_CAL_SIG * 1e-12)
    return values


def write_monitor(path, values, extra=()):
    """A parameter file with a comment, a blank line, tabs and carriage returns, which the
    reader must take."""
    lines = ["# made up for the monitor model's tests", ""]
    for n, (name, value) in enumerate(values.items()):
        lines.append(f"{name}{chr(9) if n % 7 == 0 else ' '}{value!r}{chr(13) if n % 11 == 0 else ''}")
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def trace(text):
    """Every change of q as (time in fs, bits of q from k1 up)."""
    rows = []
    for fields in modelsim.records(text, "q"):
        if len(fields) != 2 or len(fields[1]) != COMPARATORS:
            raise ModelError(f"garbled q line {fields}")
        rows.append((round(float(fields[0]) * 1000), fields[1][::-1]))
    return rows


def transitions(writes):
    """(time, k, value) rows, in time order, reduced to the changes of each bit from x."""
    last = ["x"] * COMPARATORS
    changes = []
    for time, k, value in sorted(writes, key=lambda row: row[0]):
        if value != last[k]:
            changes.append((time, k, value))
            last[k] = value
    return changes


def traced(rows):
    return transitions([(time, k, bits[k]) for time, bits in rows for k in range(COMPARATORS)])


def differences(icarus, verilator):
    """Times and bits at which the two traces differ. Verilator has no x, and the model's x
    reads 0 there."""
    times = sorted({time for time, _ in icarus} | {time for time, _ in verilator})
    found = []
    for k in range(COMPARATORS):
        a, b = ([(time, bits[k]) for time, bits in rows] for rows in (icarus, verilator))
        i = j = 0
        value_a = value_b = "x"
        for time in times:
            while i < len(a) and a[i][0] <= time:
                value_a = a[i][1]
                i += 1
            while j < len(b) and b[j][0] <= time:
                value_b = b[j][1]
                j += 1
            if value_a.replace("x", "0") != value_b:
                found.append((time, k, value_a, value_b))
    return found


def femtoseconds(picoseconds):
    return math.floor(picoseconds * 1000 + 0.5)


def expected_writes(starts):
    """The decisions of tests/cases/monitor_edges.sv, from its evaluation list."""
    tap = [140.0 + 20.0 * (k // 2) + 40.0 * (k % 2) for k in range(COMPARATORS)]
    plain = dict(ref_extra=[0.0] * COMPARATORS, sig_extra=[0.0] * COMPARATORS, codes=[4] * COMPARATORS)
    # o1 reference load on every tap, f1_1 trim bit 2 on k1 and k2, f2_1 signal load on k3 and k4;
    # o1 and f2_1 keep their loads less their own after terms, and o2 and f2_2 add theirs
    ref_load = REF_LOAD + AFTER["o2_ref_after"]
    sig_load = SIG_LOAD - AFTER["f2_1_sig_after"] + AFTER["f2_2_sig_after"]
    loaded = dict(ref_extra=[ref_load] * COMPARATORS, sig_extra=[4 * TRIM_BIT0] * 2 + [sig_load] * 2 + [0.0] * 12,
                  codes=[4] * 9 + [0] + [4] * 6)
    moved = dict(loaded, codes=[5] + loaded["codes"][1:])
    writes = []

    def evaluation(start, first, ref, sig, ref_extra, sig_extra, codes, unknown=False, spoil=None):
        for k in range(COMPARATORS):
            ref_arrival = None if ref is None else ref + tap[k] + ref_extra[k]
            sig_arrival = None if sig is None else sig + tap[k] + sig_extra[k]
            if unknown:
                value, later = "x", first
            elif ref is not None and sig is not None:
                value = "1" if sig_arrival - ref_arrival > threshold(k, codes[k]) else "0"
                later = max(ref_arrival, sig_arrival)
            elif ref is not None:
                value, later = "1", ref_arrival
            else:
                value, later = "0", sig_arrival
            due = max(first + WINDOW, later + decision(k))
            if spoil is not None and due > spoil:
                value = "x"
            writes.append((femtoseconds(start + due), k, value))

    evaluation(starts[0], 1000.0, 1000.0 + INBUF, 1004.237 + INBUF, **plain)
    evaluation(starts[1], 1000.0, 1005.5 + INBUF, 1000.0 + INBUF, **plain)
    evaluation(starts[2], 1000.0, 1000.0 + INBUF, 1000.0 + INBUF, **loaded)
    evaluation(starts[3], 1000.0, 1000.0 + INBUF, 1010.0 + INBUF, **loaded, unknown=True)
    evaluation(starts[4], 1000.0, 1000.0 + INBUF, 1010.0 + INBUF, **moved, spoil=1650.0)
    evaluation(starts[5], 1000.0, 1000.0 + INBUF, None, **loaded)
    evaluation(starts[6], 1000.0, None, 1000.0 + INBUF, **loaded)
    evaluation(starts[7], 1000.0, 1000.0 + INBUF_CAL_REF, 1000.0 + INBUF_CAL_SIG, **loaded)
    evaluation(starts[9], 1000.0, 1000.0 + INBUF, 1012.0 + INBUF, **loaded)
    evaluation(starts[10], 1000.0, 1000.0 + INBUF, 1003.0 + INBUF, **loaded)
    evaluation(starts[10], 1600.0, 1620.0 + INBUF, 1600.0 + INBUF, **loaded)
    return writes


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each top compiled once in each simulator; a simulator that is missing fails here."""
    commands = {}
    for simulator in SIMULATORS:
        for top in ("monitor_edges", "monitor_calibration"):
            folder = tmp_path_factory.mktemp(f"{top}_{simulator}")
            command = modelsim.build(ROOT, top, folder, simulator, logic=top == "monitor_calibration",
                                     bench=CASES / f"{top}.sv")
            commands[top, simulator] = (command, folder)
    return commands


def run(built, top, simulator, params, name):
    command, folder = built[top, simulator]
    return modelsim.run(command, {"monitor_params": params}, folder, name)


@pytest.fixture(scope="module")
def edges(built, tmp_path_factory):
    params = write_monitor(tmp_path_factory.mktemp("params") / "monitor.txt", monitor_values())
    return {simulator: run(built, "monitor_edges", simulator, params, "edges") for simulator in SIMULATORS}


def test_edges_known_answer(edges):
    for simulator in SIMULATORS:
        starts = [float(row[1]) for row in modelsim.records(edges[simulator], "scenario")]
        assert len(starts) == 11
        writes = expected_writes(starts)
        got = trace(edges[simulator])
        if simulator == "icarus":
            assert traced(got) == transitions(writes)
        else:
            # Verilator has no x: its bits read 0 there
            assert traced(got) == transitions([(0, k, "0") for k in range(COMPARATORS)]
                                              + [(time, k, "0" if value == "x" else value)
                                                 for time, k, value in writes])


def test_edges_known_answer_has_every_case():
    writes = expected_writes([20000.0 * n for n in range(11)])
    values = {value for _, _, value in writes}
    assert values == {"0", "1", "x"}
    # the move at 1650 ps spoils k3 and above only, whose decisions come later
    spoiled = sorted(k for time, k, value in writes if 80000 * 1000 < time < 100000 * 1000 and value == "x")
    assert spoiled == list(range(2, 16))


def test_edges_same_in_both(edges):
    icarus, verilator = (trace(edges[simulator]) for simulator in SIMULATORS)
    assert differences(icarus, verilator) == []
    assert modelsim.record(edges["icarus"], "end") == modelsim.record(edges["verilator"], "end")


def test_garbled_trace_fails():
    assert trace("q 1.5 " + "0" * 15 + "1\nnote\n") == [(1500, "1" + "0" * 15)]
    for text in ("q 1.5 0101\n", "q 1.5\n", "q one " + "0" * 16 + "\n"):
        with pytest.raises((ModelError, ValueError)):
            trace(text)


def test_differences_are_found():
    icarus = [(1000, "x" * 16), (2000, "1" + "0" * 15)]
    assert differences(icarus, [(1000, "0" * 16), (2000, "1" + "0" * 15)]) == []
    assert differences(icarus, [(1000, "0" * 16), (2001, "1" + "0" * 15)]) == [(2000, 0, "1", "0")]
    assert differences(icarus, [(1000, "1" + "0" * 15), (2000, "1" + "0" * 15)]) == [(1000, 0, "x", "1")]
    assert differences([(2000, "0" * 16)], [(2000, "0" * 15 + "1")]) == [(2000, 15, "0", "1")]
    assert differences([(2000, "0" * 16)], []) == [(2000, k, "0", "x") for k in range(16)]


@pytest.fixture(scope="module")
def calibrations(built):
    params = ROOT / "model" / "monitor_params_tt.txt"
    return {simulator: run(built, "monitor_calibration", simulator, params, "calibration")
            for simulator in SIMULATORS}


def test_calibration_same_in_both(calibrations):
    icarus, verilator = calibrations["icarus"], calibrations["verilator"]
    for tag in ("busy_low", "cycles", "result", "codes", "end"):
        assert modelsim.record(icarus, tag) == modelsim.record(verilator, tag), tag
    assert modelsim.record(icarus, "result") == ["1", "0", "0"]
    rows = trace(icarus)
    assert differences(rows, trace(verilator)) == []
    # every code change in the sequence leaves one evaluation unknown, which Icarus shows
    assert sum("x" not in bits for _, bits in rows) > 100
    assert sum(bits == "x" * COMPARATORS for _, bits in rows) > 50


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("change, message", [
    ("k3_delay", "is not a name and a number"),
    ("k3_delay 3.2e-10 s", "is not a name and a number"),
    ("k3_delay 3.2e-10x", "is not a name and a number"),
    ("k3_delay 1e", "is not a name and a number"),
    ("k3_delay -", "is not a name and a number"),
    (None, "has no value for k3_delay"),
])
def test_garbled_parameter_stops(built, tmp_path, simulator, change, message):
    values = monitor_values()
    del values["k3_delay"]
    params = write_monitor(tmp_path / "monitor.txt", values, [change] if change else [])
    with pytest.raises(ModelError, match=message):
        run(built, "monitor_edges", simulator, params, "garbled")


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_repeated_or_missing_file_stops(built, tmp_path, simulator):
    params = write_monitor(tmp_path / "monitor.txt", monitor_values(), ["o1_ref 2e-11"])
    with pytest.raises(ModelError, match="gives o1_ref twice"):
        run(built, "monitor_edges", simulator, params, "repeated")
    with pytest.raises(ModelError, match="cannot open"):
        run(built, "monitor_edges", simulator, tmp_path / "none.txt", "missing")
