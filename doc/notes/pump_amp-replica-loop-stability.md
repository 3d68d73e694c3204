# pump_amp: replica loop unstable at the window bottom

The replica loop runs through the amplifier and the trim PMOS, with a Miller capacitor from vbp to vrep. With 0.22 pF and a 4x output mirror (tried to give the follower more drive), the loop gain had a phase margin of -81 degrees at typical. With 1.35 pF and a plain mirror the margin was still 9 degrees at ff and 0.25·vdd. There the trim PMOS carries only a few percent of the up current, its transconductance is small, and the right-half-plane zero gm/Cc of the Miller capacitor falls near the crossover.

The replica amplifier now runs from 2.5 uA, which lowers its transconductance four times against the trim stage's, and the Miller capacitor is 2.6 pF. The amplifier's PMOS mirror devices were also reduced to 20/0.5 um, which keeps its internal poles near 200 MHz. The loop crosses over at 1.2 to 4.5 MHz with at least 70 degrees of margin over the window at every corner.

Runs: loop-gain decks (loop_replica at 0.25, 0.5 and 0.75·vdd) at tt, ss and ff.
