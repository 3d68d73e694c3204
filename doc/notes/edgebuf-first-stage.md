# edgebuf: slow first stage

The buffer was first drawn with a small input inverter (2.5/1 um) and a 10/4 um output stage, so that the reference source and the divider saw little load. Into 30 fF its output edges were 63 ps at typical. Doubling the output stage, and then raising it to 36/14 um, gave only 59 ps at ss, because the first stage then had to drive the larger gates and its own edge (160 ps at ss) set the output edge.

The stages were rebalanced to 12/5 um and 24/10 um. Into 30 fF the output edges are now 27/25 ps (rise/fall) at tt, 36/35 ps at ss and 22/20 ps at ff. The input now loads the driving stage with about 20 fF of gate.

Runs: the buffer from a 50 ohm source with a 150 ps edge into a 30 fF cap_cmim (e.sp), tt, ss and ff, and the reference and feedback edges of the pump bench (spe_mid_0), tt.
