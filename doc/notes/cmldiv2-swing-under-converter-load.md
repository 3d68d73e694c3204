# cmldiv2: latch swing lost under the converter's load

With the real tank, the bias block and cml2cmos on its outputs, cmldiv2 at ss, -40 C and 1.14 V gave only 106 mV differential peak (177 mV in the master latch) with the tank at 3.20 GHz on band 8, although the clock reached the latch gates with 0.39 V differential peak. The first TSPC stage then saw a clock from 0.13 to 0.94 V.

Two causes added up. Each latch ran 150 uA into 2.7k loads, and every output node carried about 60 fF of its own devices plus the 31 fF of the converter's input, so the time constant came close to the 312 ps half period at 1.6 GHz. The tail also gave only 94 uA of the 130 uA it mirrors, because the clock gates sit at vcm (0.74 V) and the clock devices need about 0.6 V of Vgs at that corner (threshold 0.52 V), which leaves the tail node at 0.17 V against 0.45 V on the reference diode.

A tail reference through a replica of the clock device, with its gate at vcm so that the reference sees the tail's own vds, was tried first. It restored the current at slow and cold, but the replica device went 0.1 to 0.2 V into triode at 125 C and at ff, where vcm minus its Vgs rises above the tail gate voltage, and the saturation check counts it. It was dropped.

The tail is now 250 uA per latch from five 25 um by 0.5 um units (the longer channel keeps the mirror closer to its ratio at low vds), the loads are 1.6k, and the converter's input became a 4 um pair of about 10 fF (see cml2cmos-single-phase-input). The swing stays near 0.4 V because the load and the V/R reference are both rppd.

| Case (divider bench chain run, band 12, window centre) | cmldiv2 differential peak | clk2 |
|---|---|---|
| ss, -40 C, 1.14 V | 0.27 V | -0.04 to 1.19 V |
| tt, 27 C, 1.2 V | 0.35 V | -0.02 to 1.24 V |
| ff, -40 C, 1.26 V | 0.42 V | -0.02 to 1.30 V |

At the operating point with the tank, bias block and loads, every cmldiv2 device keeps at least 9 mV above Vdsat (a clock device at ff, 125 C, 1.14 V) in all ten cases run: tt, ss and ff at both temperature ends, tt at 27 C, ff at 125 C and 1.14 V, and the two passive crossings. The tail current runs from 165 uA (ss, -40 C) to 322 uA (ff, 125 C, 1.26 V).

Runs: a transient deck of the tank, bias block, divider and its loads at ss, -40 C, 1.14 V on bands 8 and 31, before and after the change; benches/divider.py at ss, -40 C, 1.14 V, at tt and at ff after it; an operating-point deck of the same circuit at the ten cases above for the replica tail and for the final cell.
