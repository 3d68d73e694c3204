import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

SHEETS = sorted((ROOT / "cells").glob("*.sch"))
DEVICE = re.compile(r"C \{sg13g2_pr/(\S+)\.sym\} (-?\d+) (-?\d+) \S+ \S+ \{name=(\w+)")
TEXT = re.compile(r"T \{(.+?)\} (-?\d+) (-?\d+) ")


def devices_without_reason(text):
    """Kit devices with no text within 120 units above them."""
    texts = [(int(x), int(y)) for _, x, y in TEXT.findall(text)]
    missing = []
    for symbol, x, y, name in DEVICE.findall(text):
        x, y = int(x), int(y)
        if not any(0 <= tx - x <= 80 and 0 < y - ty <= 120 for tx, ty in texts):
            missing.append(name)
    return missing


@pytest.mark.parametrize("sheet", SHEETS, ids=[path.stem for path in SHEETS])
def test_every_device_has_its_reason_beside_it(sheet):
    assert devices_without_reason(sheet.read_text()) == []


@pytest.mark.parametrize("sheet", SHEETS, ids=[path.stem for path in SHEETS])
def test_sheet_is_a_source(sheet):
    text = sheet.read_text()
    assert text.startswith("v {xschem version=")
    assert "generated" not in text.lower()


def test_reason_check_sees_a_bare_device():
    sheet = ("C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 w=1u l=0.13u}\n"
             "T {takes ibias} 40 540 0 0 0.2 0.2 {}\n"
             "C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M2 w=6u l=0.13u}\n")
    assert devices_without_reason(sheet) == ["M2"]


def test_committed_levels_are_the_generated_ones():
    import levels

    assert (ROOT / "spice" / "monitor.spice").read_text() == levels.monitor()
    assert (ROOT / "spice" / "diavern.spice").read_text() == levels.diavern()
    assert len(levels.ports()) == 4 + 45 * 6 + 16 * 3 + 16 + 2
