# model: phase detector outputs driven from several processes

The first PFD model set up and dn in one always block per clock and cleared both in a third, and the edge buffer model drove its output from one block per edge. Icarus ran it as written. Verilator kept the blocks' writes apart, so up and dn were set but never cleared: with the synthetic parameters of a loop locked at 0.6 V, the step from 200 ps settled at +47 ps with vctrl 26 mV high, against -1.6 ps and 0.600 V in Icarus.

Each model output now has exactly one process that writes it. The PFD's clock edges toggle a private flag after their delay, and one block sets, holds and clears up and dn, each with its own reset delay (the transistor PFD clears dn about 20 ps before up at typical). The edge buffer delays each change of its input in one block.

With that change the step runs of benches/model/step.sv give the same edges to the last printed digit in both simulators.

Runs: benches/model/step.sv with a synthetic parameter file, in Icarus 13 and Verilator 5, before and after the change.
