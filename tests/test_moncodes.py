import importlib.util
import io
from pathlib import Path

import pytest

from diavern import moncodes
from diavern.montables import CELLS, CMPS

ROOT = Path(__file__).resolve().parents[1]


def load_tool():
    spec = importlib.util.spec_from_file_location("compare_codes", ROOT / "tools" / "compare_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sample():
    """Unequal codes everywhere, so that a swapped or shifted element shows."""
    return moncodes.Codes(sel=[(i * 7 + 1) % 3 for i in range(45)], trim=[(i * 5 + 3) % 16 for i in range(45)],
                          off=[(k * 3 + 2) % 8 for k in range(16)])


def bits_text(codes):
    sel, trim, off = codes.buses()
    return f"sel {sel:090b}\ntrim {trim:0180b}\noff {off:048b}\n"


def test_bits_and_elements_read_back_the_same_codes():
    codes = sample()
    read, kind = moncodes.parse(bits_text(codes))
    assert kind == "bits" and read == codes
    read, kind = moncodes.parse(moncodes.elements_text(codes, ["# note", "cycles 687", "result done"]))
    assert kind == "elements" and read == codes


def test_bus_positions_follow_the_code_buses():
    # cell 1 (o2) alone at sel 10 and trim 5, comparator 2 (k3) alone at 6
    sel, trim, off = 0b10 << 2, 5 << 4, 6 << 6
    codes, _ = moncodes.parse(f"sel {sel:090b}\ntrim {trim:0180b}\noff {off:048b}\n")
    assert codes.sel[1] == 2 and codes.trim[1] == 5 and codes.off[2] == 6
    assert sum(codes.sel) == 2 and sum(codes.trim) == 5 and sum(codes.off) == 6
    text = moncodes.elements_text(codes)
    assert "o2 sel 10 trim 5\n" in text and "k3 off 6\n" in text and "o1 sel 00 trim 0\n" in text


def test_verilog_hex_codes_line():
    # the run codes at mid-scale, but o5's trim at 6 and k16's offset at 7
    sel = sum((0b10 if i < 5 else 0b01) << 2 * i for i in range(45))
    trim = sum((6 if i == 4 else 8) << 4 * i for i in range(45))
    off = sum((7 if k == 15 else 4) << 3 * k for k in range(16))
    codes, kind = moncodes.parse(f"codes {sel:023x} {trim:045x} {off:012x}\n")
    assert kind == "bits"
    assert codes.sel[:6] == [2, 2, 2, 2, 2, 1] and codes.trim[3:6] == [8, 6, 8]
    assert codes.off[14:] == [4, 7]


@pytest.mark.parametrize("text", [
    "",
    "# nothing but a comment\n",
    "sel " + "0" * 89 + "\ntrim " + "0" * 180 + "\noff " + "0" * 48 + "\n",
    "sel " + "0" * 90 + "\ntrim " + "0" * 180 + "\n",
    "sel " + "0" * 90 + "\nsel " + "0" * 90 + "\ntrim " + "0" * 180 + "\noff " + "0" * 48 + "\n",
    "sel " + "0" * 89 + "2\ntrim " + "0" * 180 + "\noff " + "0" * 48 + "\n",
    "codes 0 0 0\n",
    "widths 1 2 3\n",
])
def test_garbled_bit_files_fail(text):
    with pytest.raises(moncodes.CodeError):
        moncodes.parse(text)


def test_garbled_element_files_fail():
    good = moncodes.elements_text(sample())
    broken = [
        good.replace("f3_2 sel", "f3_2 select"),
        "\n".join(line for line in good.splitlines() if not line.startswith("k7 ")),
        good + "o1 sel 01 trim 8\n",
        good.replace("c4 sel 00 trim", "c4 sel 2 trim"),
        good.replace("k1 off 2", "k1 off 8"),
        good.replace("o1 sel 01 trim 3", "o1 sel 01 trim 16"),
        good + "sel " + "0" * 90 + "\n",
    ]
    assert all(text != good for text in broken)
    for text in broken:
        with pytest.raises(moncodes.CodeError):
            moncodes.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(moncodes.CodeError):
        moncodes.read(tmp_path / "absent.txt")


def test_differences_in_both_orders():
    first = sample()
    second = moncodes.Codes(sel=list(first.sel), trim=list(first.trim), off=list(first.off))
    second.trim[CELLS.index("f3_2")] += 2
    second.trim[CELLS.index("c5")] -= 3
    second.sel[CELLS.index("o1")] = 0b11
    second.off[CMPS.index("k9")] += 1
    found = moncodes.differences(first, second)
    assert [(name, field, delta) for name, field, _, _, delta in found] == [
        ("o1", "sel", None), ("c5", "trim", -3), ("f3_2", "trim", 2), ("k9", "off", 1)]
    back = moncodes.differences(second, first)
    assert [delta for *_, delta in back] == [None, 3, -2, -1]
    assert moncodes.differences(first, first) == []


def test_tool_reports_each_code_and_exit_status(tmp_path, capsys):
    tool = load_tool()
    first = sample()
    second = moncodes.Codes(sel=list(first.sel), trim=list(first.trim), off=list(first.off))
    second.trim[CELLS.index("f8_4")] -= 2
    (tmp_path / "cosim.txt").write_text(moncodes.elements_text(first, ["result done"]))
    (tmp_path / "tables.txt").write_text(bits_text(second))
    (tmp_path / "same.txt").write_text(bits_text(first))

    assert tool.main([str(tmp_path / "cosim.txt"), str(tmp_path / "tables.txt")]) == 1
    out = capsys.readouterr().out
    trim = first.trim[CELLS.index("f8_4")]
    assert "cosim.txt: elements format" in out and "tables.txt: bits format" in out
    assert f"f8_4 trim {trim} against {trim - 2} (-2 trim positions)" in out
    assert "differing_codes = 1" in out and "largest_trim_difference = 2" in out

    assert tool.main([str(tmp_path / "cosim.txt"), str(tmp_path / "same.txt")]) == 0
    assert "differing_codes = 0" in capsys.readouterr().out

    (tmp_path / "bad.txt").write_text("sel 0101\n")
    assert tool.main([str(tmp_path / "cosim.txt"), str(tmp_path / "bad.txt")]) == 2
    assert "error" in capsys.readouterr().err


def test_report_counts_elements_once():
    tool = load_tool()
    first = sample()
    second = moncodes.Codes(sel=list(first.sel), trim=list(first.trim), off=list(first.off))
    second.sel[0] ^= 1
    second.trim[0] = (second.trim[0] + 4) % 16
    out = io.StringIO()
    assert len(tool.report(first, second, out)) == 2
    assert "differing_elements = 1" in out.getvalue()
