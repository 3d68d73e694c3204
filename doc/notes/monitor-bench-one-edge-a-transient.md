# monitor bench: every edge needs a transient of its own

The monitor bench measures the transistor monitor in place, calibrates its model with moncal and judges the calibrated monitor on transistors, all in one ngspice session (python/diavern/ngshared.py), so that the deck is parsed once and the code pins are sources altered between transients. The plan was to pass several rising edges through the line in one transient, with each cell's codes changed between edges, so that the line's latency of about 2 ns is paid once for all the table settings.

That fails on the input stage. In the first pulse train at tt (six pulses 0.64 ns apart, cal high), the reference edge buffer gave six pulses, but the input stage's outputs rose once and fell 3.8 ns after the falling reference edge. The pass devices of moninbuf bring the output inverters' inputs up only to about vdd less an NMOS threshold, and the weak keepers finish the edge (note monitor-idle-after-slow-reset). A second rising edge therefore cannot enter the line for about 4 ns at tt and longer at ss, and a train at that spacing costs more than separate transients from the operating point.

A second cost showed in the same run: a code change is a corner of a PWL source, every corner is a breakpoint, and 270 code sources switching at each cell's own time put a breakpoint every 2 ps. The 5.7 ns train took 191 s.

## What the bench does

Every rising edge is its own transient from the operating point, with the nodesets of the monitor at rest, stopped once the last cell (or comparator) it needs has switched. The input stage is left as it is, because its timing on the measured edge must not move.

| Part | Transients of the whole monitor |
|---|---|
| cell tables, one setting in every cell each | 6 |
| comparator thresholds at code 4, calibration configuration | 2 (up to 6 when a comparator is not bracketed) |
| comparator thresholds with the operating codes | 2 (up to 6) |
| path cases and the replay check pair | 4 |
| power, one period at 100 ps steps, and idle | 2 |

Each transient of 2.4 to 3.7 ns took 30 to 56 s of CPU on a machine loaded by other runs (load average about 6 on 8 cores). A whole run took 679 s in the bench's process at tt and 793 s at ss, plus about 40 s of batch decks and Icarus, so the bench needs 12 to 14 CPU-minutes a run, against the 4.5 minutes that the sign-off's total allows it. The maximum step of 5 ps is kept: at 20 ps the increment of a fine difference on a chain of cells read 2.75 ps instead of 2.93 ps, 6% low, and absolute delays along the line moved by up to 15 ps.

Runs: the pulse-train table deck at tt (build/h-montr/tt1, first attempt), a 10-cell chain at maximum steps of 0.5, 2, 5 and 20 ps and with looser tolerances, the whole monitor at 5, 20 and 50 ps, tt.
