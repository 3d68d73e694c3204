import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from diavern import sim  # noqa: E402

LEVEL = """* divider
.subckt divider inp inn vcm fb ibias_div ibias_c2c vdd vss
xcml inp inn vcm divp divn ibias_div vdd vss cmldiv2
xc2c divp divn clk2 ibias_c2c vdd vss cml2cmos
xt1 clk2 clk4 clk4b vdd vss tspc2
xt2 clk4 clk8 clk8b vdd vss tspc2
xt3 clk8 clk16 clk16b vdd vss tspc2
xt4 clk16 fb fbb vdd vss tspc2
.ends divider
"""


def level(tmp_path, text=LEVEL):
    path = tmp_path / "divider.spice"
    path.write_text(text)
    return path


def test_front_keeps_the_stages_up_to_the_cut(tmp_path):
    subckt, instance, left = vco.divider_front(level(tmp_path), 2)
    lines = subckt.splitlines()
    assert lines[0] == ".subckt divider_front inp inn vcm ibias_div ibias_c2c vdd vss"
    assert [line.split()[0] for line in lines[1:-1]] == ["xcml", "xc2c", "xt1", "xt2"]
    assert instance == "xdiv outp outn vcm ibias_div ibias_c2c vdd vss divider_front"
    assert sorted(left) == ["xdiv.clk16", "xdiv.clk16b", "xdiv.fbb", "xdiv.xt3.", "xdiv.xt4."]


def test_front_of_one_stage_drops_the_second(tmp_path):
    subckt, _, left = vco.divider_front(level(tmp_path), 1)
    assert "xt2 " not in subckt and "xt1 " in subckt
    assert "xdiv.xt2." in left and "xdiv.clk8" in left and "xdiv.clk4" not in left


def test_front_needs_stages_to_drop(tmp_path):
    with pytest.raises(sim.SimError):
        vco.divider_front(level(tmp_path), 4)
    with pytest.raises(sim.SimError):
        vco.divider_front(level(tmp_path, LEVEL.replace("subckt divider ", "subckt other ")), 2)
    with pytest.raises(FileNotFoundError):
        vco.divider_front(tmp_path / "none.spice", 2)


def test_gain_feedback_leaves_out_the_buffer_but_not_the_divider():
    text, left = vco.front_feedback()
    assert "divider_front" in text and "edgebuf" not in text
    assert {"fb", "fb_pfd", "xebf.", "xfbload."} <= set(left)
    assert "xdiv." not in left and not any(name.startswith("xdiv.xt2") for name in left)


def test_guesses_leave_out_named_nodes_and_instances(tmp_path):
    values = tmp_path / "opvals.txt"
    names = ["outp", "fb", "fb_pfd", "xebf.mid", "xebf.m1", "xdiv.divp", "xdiv.xt3.q", "xdiv.xt2.q"]
    names += [f"xvco.n{k}" for k in range(20)]
    values.write_text("".join(f"{name} = {k * 0.01:.4e}\n" for k, name in enumerate(names)))
    lines = vco.guesses_without(values, ["fb", "fb_pfd", "xebf.", "xdiv.xt3."])
    kept = {word.split("=")[0] for line in lines.splitlines() for word in line.split()[1:]}
    assert {"v(outp)", "v(xdiv.divp)", "v(xdiv.xt2.q)", "v(xvco.n19)"} <= kept
    assert not kept & {"v(fb)", "v(fb_pfd)", "v(xebf.mid)", "v(xebf.m1)", "v(xdiv.xt3.q)"}


def test_guesses_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(sim.SimError):
        vco.guesses_without(tmp_path / "none.txt", [])
    garbled = tmp_path / "opvals.txt"
    garbled.write_text("outp = high\n" + "".join(f"n{k} = 1.0\n" for k in range(25)))
    with pytest.raises(sim.SimError):
        vco.guesses_without(garbled, [])


def test_band_windows_hold_one_whole_cycle_at_the_slowest_corner():
    for run in vco.groups(range(32)):
        bands = vco.schedule(run)
        for band in bands:
            period = vco.slow_period(band["code"])
            windows = band["windows"]
            assert band["start"] < windows[0][0] < windows[0][1] < windows[1][0] < windows[2][1] <= band["end"]
            assert all(stop - start >= 2 * period for start, stop in windows)
        assert [band["code"] for band in bands] == sorted(run)
    first = vco.schedule([0, 1])
    assert first[1]["windows"][0][0] - first[1]["start"] == pytest.approx(vco.BAND_SETTLE[0])


def test_schedule_refuses_a_step_down_or_an_unknown_step():
    with pytest.raises(sim.SimError):
        vco.schedule([3, 2])
    with pytest.raises(sim.SimError):
        vco.schedule([0, 8])
