import os
import re
from pathlib import Path

import pytest

from diavern import sim


def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) v(b)\n 0 0.0 1.2\n 1e-9 0.6 0.3\n 2e-9 1.2 0.0\n")
    wave = sim.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(wave["time"]) == [0.0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [0.0, 0.6, 1.2]
    assert list(wave["v(b)"]) == [1.2, 0.3, 0.0]


def test_wrdata_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    path = tmp_path / "short.txt"
    path.write_text(" time v(a)\n 0 0.0\n 1e-9 0.6 7.0\n")
    with pytest.raises((sim.SimError, ValueError)):
        sim.read_wrdata(path, ["v(a)"])
    path.write_text(" time v(a)\n 0 0.0\n 1e-9 0.6\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, ["v(c)"])
    path.write_text("")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, ["v(a)"])


def test_meas_values_reads_named_numbers_only():
    log = "tperiod = 3.125e-10\nfoo bar\n  held = 25 \nnot = a number\nx=1e3 extra\n"
    values = sim.meas_values(log)
    assert values["tperiod"] == pytest.approx(3.125e-10)
    assert values["held"] == 25
    assert values["x"] == 1e3
    assert "not" not in values


def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nv1 a 0 1\n.tran 1n 10n\n.control\nrun\nmeas tran x find v(nonode) at=5n\n.endc\n.end\n"
    with pytest.raises(sim.SimError):
        sim.run(deck, tmp_path, "broken")


def test_context_in_a_relative_folder_includes_absolute_paths(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    ctx = sim.Context("tt", folder="run")
    for line in ctx.preamble().splitlines():
        assert Path(line.split()[1]).is_absolute()
        assert Path(line.split()[1]).is_file()


def test_crossing_overrides_reach_the_header(tmp_path, monkeypatch):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    import argparse

    parser = sim.corner_arguments(argparse.ArgumentParser())
    args = parser.parse_args(["--corner", "ss", "--temp", "-40", "--res", "bcs", "--cap", "bcs",
                              "--dir", str(tmp_path)])
    ctx = sim.context_from(args)
    header = ctx.header.read_text()
    assert ctx.temp == -40 and ctx.vdd == 1.14
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header
    assert ".temp -40" in header


def test_unknown_passive_corner_fails(tmp_path, monkeypatch):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    with pytest.raises(sim.SimError):
        sim.Context("tt", folder=tmp_path, res="nokit")


def test_nodesets_from_printed_op(tmp_path):
    names = [f"n{k}" for k in range(24)]
    lines = [f"{name} = {0.05 * k:.4f}" for k, name in enumerate(names)]
    lines += ["vvdd#branch = -3.2e-03", "xr1.dt = 0.0", "outp = 1.25", "xdiv.q = 1.2e-08"]
    path = tmp_path / "op.txt"
    path.write_text("\n".join(lines) + "\n")
    text = sim.nodesets(path, leave=["OUTP"])
    assert all(line.startswith(".nodeset ") for line in text.splitlines())
    assert "v(n3)=0.15 " in text + " " and "v(xdiv.q)=1.2e-08" in text
    assert "branch" not in text and ".dt" not in text and "outp" not in text
    assert text.count("=") == 25


def test_nodesets_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.nodesets(tmp_path / "absent.txt")
    path = tmp_path / "op.txt"
    path.write_text("a = 1.0\nb = 0.5\n")
    with pytest.raises(sim.SimError):
        sim.nodesets(path)
    path.write_text("".join(f"n{k} = 0.{k}\n" for k in range(30)) + "bad = 1.2.3\n")
    with pytest.raises(sim.SimError):
        sim.nodesets(path)


def test_dev_netlist_takes_extracted_cell(tmp_path):
    extracted = tmp_path / "bank.spice"
    extracted.write_text("* bank from its layout\n.subckt bank a b\nc1 a b 1f\n.ends\n")
    config = tmp_path / "config.toml"
    config.write_text(f'[[cell]]\nname = "bank"\nextracted = "{extracted}"\n\n[[cell]]\nname = "pfd"\n')
    text = sim.dev_netlist(config)
    assert "* bank from its layout" in text
    assert len(re.findall(r"^\.subckt bank\b", text, re.M | re.I)) == 1
    assert re.search(r"^\.subckt pfd\b", text, re.M | re.I)


def test_dev_netlist_missing_extraction_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(f'[[cell]]\nname = "bank"\nextracted = "{tmp_path / "none.spice"}"\n')
    with pytest.raises(sim.SimError, match="make bank-extracted"):
        sim.dev_netlist(config)
