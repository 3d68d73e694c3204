# Crossing ss_cold: no operating point of the whole loop

At ss devices, -40 °C and 1.14 V (with the ss corner's wcs passives), two benches stop in an operating point of the whole pll level found from scratch, and print no figure. The loop bench stops in its loop_op deck at band 9, the band that the model's search chose there, and the pump bench stops in its tank_op deck at code 8. In both decks dynamic gmin stepping, true gmin stepping and source stepping fail in turn, and the transient operating point then ends with "timestep too small" and every node at nan. The loop bench rows (lock_corners, loop_margin, search_hold, model_agreement, power) and the pump bench rows (static_phase_error, pump_matching, pump_charge, pump_start, ref_spur) therefore have no value at this crossing. Both benches passed there on the schematic netlists of commit 14c4fb7, where neither deck existed yet. The nodesets from these decks came in with the run-time changes (note benches-cpu-time).

## Cause

The cause was found only in part. The loop's operating-point deck of the failed run was rerun by hand with other netlists of the bank and the edge buffer, and with other solver settings. The earlier netlists are those of commit f8cc9d4's parent, before the bank was drawn and the edge buffer got its two front inverters.

| Bank | Edge buffer | Band | Other change | Result | CPU-s |
|---|---|---|---|---|---|
| extraction | four inverters | 9 | none (the bench's own run) | fails | 107 (wall) |
| current schematic | four inverters | 9 | none | fails | 68 |
| extraction | four inverters | 12 | none | fails | 119 |
| current schematic | four inverters | 12 | none | fails | 85 |
| extraction | two inverters | 9 | none | fails | 112 |
| earlier schematic | four inverters | 9 | none | fails | 69 |
| earlier schematic | two inverters | 9 | none | converges by true gmin stepping | 8 |
| extraction | four inverters | 9 | gminsteps=100, srcsteps=100 | fails | 89 |
| extraction | four inverters | 9 | itl1=1000 | fails | 105 |
| extraction | four inverters | 9 | nodesets from the ff_hot_low loop's operating point | fails | 116 |

The earlier and the current bank schematics differ only in their estimated wire capacitors and in which plate of XCLP and XCLN faces the tank, so at DC they are the same circuit. One of them converges with the earlier edge buffer and the other does not. The operating point at this crossing is therefore on the edge of convergence, and small changes of the netlist tip it either way. Which node leaves first towards nan was not traced. The sign-off's ss corner at 125 °C converges with the same decks, and the model bench's stop at ss in its oscillator session at -40 °C (signoff/pending) is a failure of the same kind.

The benches were not changed. A nodeset of the loop at rest, given to both decks as the monitor bench gives one to its own (note monitor-cold-operating-point), is the likely remedy, and was not tried.

Runs: tools/crossings.py at ss_cold (loop bench, 298 CPU-s, and pump bench, 182 CPU-s, both stopped); the loop_op deck of that run by hand in the nine variants above, in build/crossings/diag.
