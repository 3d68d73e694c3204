# loop: closed on behavioural blocks, then swapped to transistors group by group

The loop was first closed with every block behavioural (benches/swaps/models.spice), and the blocks were then replaced by their transistor schematics one group at a time. Each step adds its group to the transistor blocks of the steps before it. The stand-ins were fitted at tt to the block benches: the edge buffer's drive and load, the PFD's 220 ps reset pulse, the pump current at the lock point, the oscillator at band 12 (3.199 GHz at 0.504 V, 89.5 MHz/V, from the loop bench's gain deck) with the varactor gates' 0.32 pF on vctrl, and a divide-by-32 driven from the oscillator's phase.

Every step starts from the same preset (vctrl at vpre, band 12), releases the PFD at 20 ns with the reference 200 ps ahead, and runs to 0.54 µs. held_cycles counts the reference cycles at the end with exactly 32 oscillator cycles each and a phase error within 50 ps.

| Step | Transistor blocks | held_cycles | Lock time | Final error | Wall time |
|---|---|---|---|---|---|
| s0 | none | 29 | 230 ns | -3.0 ps | 8 s |
| s1 | edge buffers, PFD | 34 | 200 ns | 7.8 ps | 104 s |
| s2 | and pump, pump_amp, bias | 31 | 230 ns | 8.1 ps | 255 s |
| s3 | and filter, window comparators, monitor input stage | 30 | 240 ns | 7.9 ps | 338 s |
| s4 | and the divider, driven by the behavioural oscillator's sine | 28 | 258 ns | -1.1 ps | 1690 s |
| s5 | every block (the loop bench) | 28 | 258 ns | -2.7 ps | 1363 s |

Runs: the swap script of the first cut (benches/swaps/run.py, since removed: the real-number models of benches/model.py took its place, and the stand-ins no longer fit the oscillator's band-following tail) at tt, schematic netlists with behavioural stand-ins as listed (s0 in a later rerun with the same script), and the loop bench at tt for s5. The wall times were taken with other simulations running on the same machine.

The loop stayed locked at every step. The final error of s1 to s3 (about 8 ps) disappeared with the transistor divider in s4; its cause was not traced further.
