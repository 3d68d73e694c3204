import importlib.util
import subprocess
from pathlib import Path

import pytest

from diavern import moncodes, montables, sim
from diavern.montables import CELLS, CMPS

ROOT = Path(__file__).resolve().parents[1]


def load_runner():
    spec = importlib.util.spec_from_file_location("monitor_cosim", ROOT / "benches" / "cosim" / "monitor_cosim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cosim = load_runner()


def test_code_pins_follow_the_buses():
    pins = cosim.code_pins(montables.monitor_ports())
    assert len(pins) == 319
    assert pins[:8] == ["cal", "o1_sel1", "o1_sel0", "o1_trim3", "o1_trim2", "o1_trim1", "o1_trim0", "o2_sel1"]
    assert pins[-3:] == ["k16_off2", "k16_off1", "k16_off0"]


def test_code_pins_reject_another_order():
    ports = montables.monitor_ports()
    swapped = list(ports)
    first, second = swapped.index("o1_trim1"), swapped.index("o1_trim0")
    swapped[first], swapped[second] = swapped[second], swapped[first]
    with pytest.raises(cosim.CosimError):
        cosim.code_pins(swapped)
    with pytest.raises(cosim.CosimError):
        cosim.code_pins([port for port in ports if port != "k7_off1"])


def test_deck_bridges_every_element_alone(tmp_path):
    ctx = sim.Context("tt", folder=tmp_path)
    deck = cosim.deck(ctx, 30)
    bridges = [line for line in deck.splitlines() if line.split()[-1:] == ["drive"]]
    assert len(bridges) == 2 + 45 + 16
    assert "af1_2 [d_f1_2_sel1 d_f1_2_sel0 d_f1_2_trim3 d_f1_2_trim2 d_f1_2_trim1 d_f1_2_trim0] " \
           "[f1_2_sel1 f1_2_sel0 f1_2_trim3 f1_2_trim2 f1_2_trim1 f1_2_trim0] drive" in bridges
    assert "ak10 [d_k10_off2 d_k10_off1 d_k10_off0] [k10_off2 k10_off1 k10_off0] drive" in bridges
    logic = next(line for line in deck.splitlines() if line.startswith("alogic "))
    assert logic.startswith("alogic [d_clk d_q16 d_q15 ")
    assert logic.endswith("d_k16_off0 d_finished] sequencer")
    assert '"+limit30"' in deck and "v(xmon.qb7)=1.2" in deck and "v(xmon.r_f8_4)=0" in deck
    assert "acal [d_cal] [cal_d] drive" in bridges
    assert "xlogic_cal cal cal_d vdrv 0 sg13g2_buf_1" in deck and "xlogic_en en en_d vdrv 0 sg13g2_buf_1" in deck


def test_rest_nodesets_need_cells():
    with pytest.raises(cosim.CosimError):
        cosim.rest_nodesets(".subckt monitor a b\n.ends\n")


def end_block(result, cycle, fail_elem=None):
    codes = moncodes.Codes(sel=[(i % 3) for i in range(45)], trim=[(i * 7) % 16 for i in range(45)],
                           off=[(k * 5) % 8 for k in range(16)])
    sel, trim, off = codes.buses()
    tail = f" fail_elem {fail_elem}" if fail_elem is not None else ""
    text = (f"limit 1500\ncycle 3 q 0000000000000000\nend cycle {cycle} result {result}{tail}\n"
            f"sel {sel:090b}\ntrim {trim:0180b}\noff {off:048b}\n")
    return text, codes


def test_outcome_reads_the_end_of_the_log():
    text, codes = end_block("done", 687)
    assert cosim.outcome(text) == (687, "done", None, codes)
    text, codes = end_block("fail", 212, 51)
    assert cosim.outcome(text) == (212, "fail", 51, codes)


def test_outcome_of_a_cut_log_fails():
    text, _ = end_block("done", 687)
    with pytest.raises(cosim.CosimError):
        cosim.outcome(text.split("end cycle")[0])
    with pytest.raises(cosim.CosimError):
        cosim.outcome(text.rsplit("off", 1)[0])


def test_wrapper_pins_carry_the_run_codes(tmp_path):
    """The wrapper and moncal in Icarus alone: after reset the pins must hold the mid-scale run
    codes in the monitor's port order, and the log must end at the cycle limit."""
    top = tmp_path / "top.sv"
    top.write_text("""`timescale 1ns/1ps
module top;
    logic clk = 1'b0;
    wire [31:0] p0, p1, p2, p3, p4, p5, p6, p7, p8;
    wire [30:0] p9;
    wire finished;
    always #5 clk = !clk;
    moncal_cosim wrapper (.clk(clk), .q(16'h00ff), .pins_0(p0), .pins_1(p1), .pins_2(p2), .pins_3(p3),
        .pins_4(p4), .pins_5(p5), .pins_6(p6), .pins_7(p7), .pins_8(p8), .pins_9(p9), .finished(finished));
    initial begin
        repeat (3) @(negedge clk);
        $display("pins %b", {p0, p1, p2, p3, p4, p5, p6, p7, p8, p9});
        wait (finished);
        $finish;
    end
endmodule
""")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "top.vvp"), "-s", "top", str(cosim.SEQUENCER),
                            str(cosim.WRAPPER), str(top)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "top.vvp"), "+limit3"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    pins = next(line.split()[1] for line in run.stdout.splitlines() if line.startswith("pins "))
    expected = "0"
    for name in CELLS:
        expected += ("10" if name.startswith("o") else "01") + "1000"
    expected += "100" * len(CMPS)
    assert pins == expected
    cycles, result, fail_elem, codes = cosim.outcome((tmp_path / cosim.LOG).read_text())
    assert (cycles, result, fail_elem) == (3, "limit", None)
    assert len(codes.trim) == 45
