import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import schematic  # noqa: E402

CELLS = sorted((ROOT / "cells" / "src").glob("*.cell"))


@pytest.mark.parametrize("source", CELLS, ids=[path.stem for path in CELLS])
def test_committed_schematic_is_the_generated_one(source):
    committed = ROOT / "cells" / f"{source.stem}.sch"
    assert committed.read_text() == schematic.schematic(source.read_text(), source.stem)


def test_pins_land_on_labels_in_port_order():
    text = "port a in\nport y out\nport vdd inout\nport vss inout\nM1 pmos y a vdd vdd w=1u\nM2 nmos y a vss vss w=0.5u ; half\n"
    sheet = schematic.schematic(text, "inv")
    assert sheet.index("lab=a}") < sheet.index("lab=y}") < sheet.index("lab=vdd}")
    assert "C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=y}" in sheet
    assert "C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}" in sheet
    assert "T {half}" in sheet


@pytest.mark.parametrize("text", [
    "M1 nmos a b c d w=1u\n",
    "port a in\nM1 nmos a b c w=1u\n",
    "port a sideways\n",
    "port a in\nM1 bjt a b c d\n",
    "port a in\nCw1 wire a\n",
    "port a in\nM1 nmos a b c d w 1u\n",
    "port a in\nR1 rppd a b l=2u\n",
])
def test_garbled_descriptions_fail(text):
    with pytest.raises(schematic.CellError):
        schematic.schematic(text, "bad")


def test_committed_levels_are_the_generated_ones():
    import levels

    assert (ROOT / "spice" / "monitor.spice").read_text() == levels.monitor()
    assert (ROOT / "spice" / "diavern.spice").read_text() == levels.diavern()
    assert len(levels.ports()) == 4 + 45 * 6 + 16 * 3 + 16 + 2
