from pathlib import Path

import pytest

from diavern import pll, sim

ROOT = Path(__file__).resolve().parents[1]


def test_statements_join_continuations_and_drop_comments():
    text = "* title\nxa a b\n+ c d sub\n\nxb e f sub2\n"
    assert pll.statements(text) == ["xa a b c d sub", "xb e f sub2"]


def test_instances_in_the_order_asked():
    lines = pll.instances(ROOT, ["xvco", "xbias"]).splitlines()
    assert lines[0].split()[0] == "xvco" and lines[0].split()[-1] == "vco"
    assert lines[1].split()[0] == "xbias" and lines[1].split()[-1] == "bias"


def test_instances_fail_on_a_missing_name():
    with pytest.raises(sim.SimError):
        pll.instances(ROOT, ["xvco", "xnothing"])
