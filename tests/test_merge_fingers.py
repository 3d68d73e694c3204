import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import merge_fingers  # noqa: E402

EXTRACTION = """\
* cell, extracted by Magic
.subckt cell a b g vctrl vdd vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 top a cap_cmim l=4.85u w=4.85u
X2 b g a vss sg13_lv_nmos ad=1.0p pd=6u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 top a cap_cmim l=4.85u w=4.85u
X6 a top cap_cmim l=4.85u w=4.85u
X7 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X8 top vctrl top top sg13_lv_pmos ad=0.38p pd=2.38u as=6.3p ps=47.6u w=2u l=0.5u pre_layout=0
X9 top vctrl top top sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X10 vdd vss top vss rppd l=15.38u w=0.5u
X11 vdd vss top vss rppd l=15.38u w=0.5u
C0 a b 1e-15
C1 a vss 4e-15
C2 b a 2e-15
Rfloat0 top 0 1e15
.ends cell
"""


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def params(words):
    return {key: merge_fingers.number(text, "test") for key, _, text in
            (word.partition("=") for word in words if "=" in word)}


@pytest.fixture
def merged():
    text, counts = merge_fingers.merge(EXTRACTION)
    return instances(text), counts


def test_parallel_fingers_merge_with_mean_junctions(merged):
    found, _ = merged
    words = found["X0"]
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    values = params(words)
    assert values["m"] == 3

    # X2 has its drain on b, so its as joins the a side
    assert values["ad"] == pytest.approx((0.38 + 0.2 + 0.38) / 3 * 1e-12, rel=1e-5)
    assert values["as"] == pytest.approx((0.68 + 1.0 + 0.38) / 3 * 1e-12, rel=1e-5)
    assert values["pd"] == pytest.approx((2.38 + 1.4 + 2.38) / 3 * 1e-6, rel=1e-5)
    assert values["ps"] == pytest.approx((4.68 + 6 + 2.38) / 3 * 1e-6, rel=1e-5)
    assert "X2" not in found and "X4" not in found


def test_other_width_and_kit_junctions_stay_apart(merged):
    found, _ = merged
    assert "m" not in params(found["X3"]) and params(found["X3"])["w"] == pytest.approx(1e-6)
    assert found["X7"] == EXTRACTION.splitlines()[9].split()


def test_shorted_varactor_fingers_merge(merged):
    found, _ = merged
    values = params(found["X8"])
    assert values["m"] == 2
    assert values["as"] == pytest.approx(3.15e-12)
    assert "X9" not in found


def test_capacitors(merged):
    found, counts = merged
    assert params(found["X1"])["m"] == 2 and found["X1"][1:3] == ["top", "a"]
    assert "m" not in params(found["X6"]) and found["X6"][1:3] == ["a", "top"]
    assert merge_fingers.number(found["C0"][3], "test") == pytest.approx(3e-15)
    assert merge_fingers.number(found["C1"][3], "test") == pytest.approx(4e-15)
    assert "C2" not in found
    assert counts == {"transistors": (7, 4), "kit capacitors": (3, 2), "wiring capacitors": (3, 2)}


def test_resistors_and_order_unchanged():
    text, _ = merge_fingers.merge(EXTRACTION)
    lines = text.splitlines()
    assert lines[0] == "* cell, extracted by Magic"
    assert lines.count("X11 vdd vss top vss rppd l=15.38u w=0.5u") == 1
    assert "Rfloat0 top 0 1e15" in lines
    names = [line.split()[0] for line in lines[2:-1]]
    assert names == ["X0", "X1", "X3", "X6", "X7", "X8", "X10", "X11", "C0", "C1", "Rfloat0"]


def test_continuation_lines_join():
    text = EXTRACTION.replace(" w=2u l=0.13u pre_layout=0\nX4", "\n+ w=2u l=0.13u pre_layout=0\nX4")
    assert merge_fingers.merge(text)[1]["transistors"] == (7, 4)


@pytest.mark.parametrize("broken", [
    ("l=0.13u pre_layout=0\nX4", "l=0.13q pre_layout=0\nX4"),
    ("C1 a vss 4e-15", "C1 a vss"),
    ("X10 vdd vss top vss rppd", "V10 vdd vss top vss rppd"),
    ("X0 a g b vss sg13_lv_nmos", "X0 a g vss sg13_lv_nmos"),
    ("X0 a g b vss sg13_lv_nmos ad=0.38p", "X0 a g b vss sg13_lv_nmos ad= 0.38p"),
    (".ends cell\n", ""),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTION.replace(*broken))


def test_command_fails_on_missing_input(tmp_path):
    tool = Path(merge_fingers.__file__)
    result = subprocess.run([sys.executable, str(tool), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTION)
    tool = Path(merge_fingers.__file__)
    result = subprocess.run([sys.executable, str(tool), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "transistors: 7 lines into 4" in result.stdout
    assert len(instances((tmp_path / "out.spice").read_text())) == 10
