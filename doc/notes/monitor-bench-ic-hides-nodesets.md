# monitor bench: every comparator latch started metastable

The session deck of the monitor bench first held the nodesets of the monitor at rest (note monitor-cold-operating-point) and an `.ic` line that started the divider stage with its internal node q high. Every transient then started with q and qb of all 16 comparators at 0.59 V, the SR latches' metastable point, although the nodesets ask for q low. Moving the divider's state into the nodesets and dropping the `.ic` line did not help: the transients' operating points in the library session still put every latch at 0.588 V, while an `op` of the same deck gave q at 0.2 µV.

A latch held at its midpoint loads the comparator's latch nodes differently from one holding a zero. In the first calibration search at tt, with no mismatch in the deck, k14 and k16 read thresholds of +0.52 and +0.40 step on their own taps while k1 to k13 read within 0.08 step of zero. In mismatch sample 1, k3, k4 and k13 were not bracketed after three passes.

## Fix

The rest levels (every cell output and the input stage's outputs low, every comparator holding a zero) and the divider's state are held as initial conditions (`.ic`) in the session deck. The operating point then has q at 0 V and both latch nodes at 1.2 V in every comparator at tt.

Runs: the monitor bench at tt and in mismatch sample 1 at tt with each deck (build/h-montr/tt1, s1), the operating point and the first 20 ps of a transient of the session deck with each, tt.
