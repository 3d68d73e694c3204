# filter: the control node carries more capacitance than the plan counted

The plan sized the filter (R 17.2 kOhm, C1 8.9 pF, C2 0.64 pF with about 0.25 pF drawn) for 100 MHz/V, 500 uA and 0.35 to 0.4 pF of varactor gates on vctrl. In the loop deck the control node carries 0.55 pF besides the filter: the bank gives 0.28 pF (vco bench, vctrl_cap_ff) and most of the rest is the input pairs of the replica and dump op-amps. The gain deck's ramp fit with the tank running gave 0.55 pF at typical, and an AC analysis of the same node at the operating point gave 0.52 pF. With 0.34 pF drawn as C2 (a first re-size from the vco and pump benches alone) the loop crossed over at 3.5 MHz with 50.6 degrees of margin.

The filter was sized again from the loop bench's own figures at typical (Kvco 89.5 MHz/V at the lock point, Icp 497 uA, node 0.55 pF) for 4 MHz and C1/C2 = 14: R is 19.5 kOhm, C1 is 8.0 pF, and no C2 is drawn, because the node's own capacitance is the C2. The loop bench then gives 3.99 MHz and 54.2 degrees at tt, 4.04 MHz and 55.3 degrees at ss, and 4.87 MHz and 52.0 degrees at ff, sampling lag included.

Runs: benches/loop.py at tt, ss and ff, schematic (gain, pump, filter and control-node decks).
