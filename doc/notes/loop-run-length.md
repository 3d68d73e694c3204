# loop bench: what sets the 540 ns of the transistor loop

The loop bench spends about 690 of its 850 to 890 CPU-s in the transistor loop, 540 ns at 6.25 ps steps. The rest goes to its prerun (35 to 60 s), the phase detector deck (about 35 s), the oscillator session (95 to 115 s) and the search deck (about 20 s). The loop's length was checked against the figures' needs on the bench's own waveforms: each run's loop.txt was read only up to a shorter stop, leaving out a reference edge within 5 ns of it, and every figure was taken again. The first row is the bench's own.

| Stop (ns) | held_cycles tt, ss, ff | final_error_ps tt | final_error_ps ss | final_error_ps ff |
|---|---|---|---|---|
| 540 | 39, 32, 45 | 4.08 | 3.55 | -3.97 |
| 500 | 34, 27, 40 | 3.96 | 1.67 | -4.38 |
| 460 | 30, 23, 36 | 3.84 | -0.43 | -5.05 |
| 420 | 26, 19, 32 | 3.64 | -3.32 | -6.00 |
| 380 | 22, 15, 28 | 3.34 | -7.63 | -7.44 |

step_error_pct holds to the digit at every stop (the comparison settles by cycle 16 at tt, 35 at ss and 25 at ff), and power_mw and vctrl_locked_v move by less than 0.1%. The static phase error is still settling at 540 ns, through the filter's R·C1 of 155 ns at tt: over the last 40 ns final_error_ps moves by 0.11 ps at tt, 1.9 ps at ss and 0.4 ps at ff, against the 0.1 ps that a phase error may move. At ss held_cycles would also fall under the 20 of lock_corners below 440 ns. So no part of the 540 ns was cut. The free run before the release and the prerun give no figure of their own either, but moving the release moves every figure of the step.

Runs: the loop bench under `signoff sim` at tt, ss and ff (build/h-model12/loop3_CORNER), cut by hand.
