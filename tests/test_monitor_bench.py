import importlib.util
import io
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("monitor_bench", ROOT / "benches" / "monitor.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class FakeSession:
    """Records commands; each transient returns waves that differ from every earlier one."""

    def __init__(self, fail=False):
        self.commands = []
        self.runs = 0
        self.fail = fail

    def command(self, text):
        self.commands.append(text)
        return []

    def tran(self, step, stop, max_step, stop_when=None):
        if self.fail:
            raise bench.ngshared.SessionError("transient failed")
        self.runs += 1

    def iterations(self):
        return 100 * self.runs

    def vector(self, name):
        if name == "time":
            return np.linspace(0.0, 1e-9, 5)
        return np.full(5, float(self.runs))


def monitor(tmp_path, session):
    unit = object.__new__(bench.Monitor)
    unit.ctx = SimpleNamespace(folder=tmp_path)
    unit.vdd = 1.2
    unit.log = io.StringIO()
    unit.session = session
    unit.sources, unit.options, unit.done = {}, {}, {}
    unit.transients, unit.reused, unit.simulated, unit.iterations = 0, 0, 0.0, 0
    unit.probes = lambda: ["ref_m", "xmon.r_f1_4"]
    return unit


def alters(session):
    return [text for text in session.commands if text.startswith("alter")]


def test_repeated_transient_is_reused(tmp_path):
    session = FakeSession()
    unit = monitor(tmp_path, session)
    unit.set_source("vref", [(0, 0), (1e-10, 1.2)])
    first = unit.run("a", 1e-9)
    again = unit.run("b", 1e-9)
    assert session.runs == 1 and unit.reused == 1 and unit.transients == 1
    assert again is first and again["r_f1_4"][0] == 1.0
    assert "a: 1.00 ns" in unit.log.getvalue() and "5 points, 100 iterations" in unit.log.getvalue()
    assert "b: every source as in a" in unit.log.getvalue()


@pytest.mark.parametrize("change", ["source", "option", "stop", "step", "stop_when"])
def test_any_change_runs_again(tmp_path, change):
    session = FakeSession()
    unit = monitor(tmp_path, session)
    unit.set_source("vref", [(0, 0), (1e-10, 1.2)])
    unit.run("a", 1e-9)
    arguments = dict(stop=1e-9)
    if change == "source":
        unit.set_source("vref", [(0, 0), (2e-10, 1.2)])
    elif change == "option":
        unit.option("temp", "125")
    elif change == "stop":
        arguments["stop"] = 1.1e-9
    elif change == "step":
        arguments["max_step"] = "10p"
    else:
        arguments["stop_when"] = ["v(done) > 15.5"]
    second = unit.run("b", **arguments)
    assert session.runs == 2 and unit.reused == 0
    assert second["r_f1_4"][0] == 2.0


def test_unchanged_source_sends_no_alter(tmp_path):
    session = FakeSession()
    unit = monitor(tmp_path, session)
    unit.set_source("vref", [(0, 0), (1e-10, 1.2)])
    unit.set_source("vref", [(0, 0), (1e-10, 1.2)])
    unit.level("vcal", 1.2)
    unit.level("vcal", 0.0)
    assert len(alters(session)) == 3


def test_failed_transient_is_not_kept(tmp_path):
    session = FakeSession(fail=True)
    unit = monitor(tmp_path, session)
    with pytest.raises(bench.ngshared.SessionError):
        unit.run("a", 1e-9)
    session.fail = False
    unit.run("b", 1e-9)
    assert session.runs == 1 and unit.reused == 0


def toy_bench():
    unit = object.__new__(bench.Bench)
    unit.vdd = 1.2
    unit.cells = {
        "a": dict(ref_in="ri", sig_in="si", ref_out="ra", sig_out="sa"),
        "b": dict(ref_in="ra", sig_in="sa", ref_out="rb", sig_out="sb"),
        "c": dict(ref_in="ra", sig_in="sa", ref_out="rc", sig_out="sc"),
        "d": dict(ref_in="ri", sig_in="si", ref_out="rd", sig_out="sd"),
    }
    return unit


@pytest.mark.parametrize("b_later", [True, False])
def test_latest_ends_follow_the_arrivals(b_later):
    unit = toy_bench()
    arrivals = dict(ra=1.0, rb=3.0 if b_later else 2.0, rc=2.0 if b_later else 3.0, rd=0.5)
    assert unit.latest_ends(arrivals, count=1) == (["rb", "sb"] if b_later else ["rc", "sc"])
    assert set(unit.latest_ends(arrivals, count=2)) == {"rb", "sb", "rc", "sc"}


def test_all_risen_needs_every_net():
    unit = toy_bench()
    time = np.linspace(0.0, 1e-9, 11)
    ramp = np.clip((time - 2e-10) * 4e9, 0.0, 1.2)
    data = {"time": time, **{net: ramp for net in ("ri", "si", "ra", "sa", "rb", "sb", "rc", "sc", "rd", "sd")}}
    assert unit.all_risen(data)
    data["sc"] = np.zeros_like(time)
    assert not unit.all_risen(data)
    del data["sc"]
    with pytest.raises(KeyError):
        unit.all_risen(data)


@pytest.mark.parametrize("lines, count", [(["stdout Total iterations = 1723"], 1723),
                                          (["stdout Circuit: * monitor", "Total iterations = 67"], 67),
                                          (["stdout Total iterations ="], None), ([], None)])
def test_session_iterations_parsed_or_failed(lines, count):
    session = object.__new__(bench.ngshared.Session)
    session.command = lambda text: lines
    if count is None:
        with pytest.raises(bench.ngshared.SessionError):
            session.iterations()
    else:
        assert session.iterations() == count


def test_edges_after_skips_a_stray_pulse():
    inputs = [1e-9, 11e-9, 21e-9]
    found = [1.4e-9, 11.45e-9, 18.2e-9, 21.5e-9]
    taken, stray = bench.edges_after(found, inputs, 1e-9)
    assert np.allclose(taken, [1.4e-9, 11.45e-9, 21.5e-9])
    assert np.allclose(stray, [18.2e-9])


def test_edges_after_takes_the_first_of_two():
    taken, stray = bench.edges_after([1.6e-9, 1.2e-9], [1e-9], 1e-9)
    assert np.allclose(taken, [1.2e-9]) and np.allclose(stray, [1.6e-9])


@pytest.mark.parametrize("found", [[1.4e-9, 12.5e-9], [0.9e-9, 11.4e-9], []])
def test_edges_after_fails_on_a_missing_edge(found):
    with pytest.raises(bench.BenchError):
        bench.edges_after(found, [1e-9, 11e-9], 1e-9)
