# Crossing ss_cold: monitor line not reset within the power run

At ss devices, -40 °C and 1.14 V, the monitor bench calibrated the transistor monitor and judged its operating pairs, and then stopped in its power run with "r_f8_4 is not low again within the period". It prints its figures only at the end, so no row of the monitor bench (monitor_step, monitor_accuracy, monitor_replay, monitor_reset, monitor_idle) has a value at this crossing. Its log gives a step of 4.448 ps there.

The power run ends 10 ns after the reference source rises, which is 4.72 ns after the falling reference edge at ref_m. The bench reads line_reset_ns as the time from that edge until the last taps of the fine line (r_f8_4 and s_f8_4) are below 0.1 vdd, and it stops when they are not low by the end of the run, because the line must be reset before the next rising edge. At this crossing the reset edge reached the taps before them at these times after the edge at ref_m:

| Tap | r (ns) | s (ns) |
|---|---|---|
| c8 | 4.486 | 4.455 |
| f8_1 | 4.497 | 4.457 |
| f8_2 | 4.610 | 4.581 |
| f8_3 | 4.715 | 4.697 |
| f8_4 | not low by 4.72 | not low by 4.72 |

At the spacing of the taps before it (about 0.11 ns), the last tap falls at about 4.82 ns. That is an estimate and not the bench's figure. It would meet the 5 ns of monitor_reset by about 0.2 ns, but it is later than the end of the run, so the bench's own check fails. The earlier crossing run (commit 14c4fb7) read 4.915 ns here with the earlier bench, whose power run went on past the next rising edge and which stopped only for a reset over a half period (5 ns). The current bench's run ends 0.28 ns short of that, by the delay from the source to ref_m. The slow edge is that of the reset devices at ss and -40 °C, the slowest case for the falling edge along the line (note moncell-slow-reset).

The design was not changed. The bench's power run now goes on 1.5 ns past the period, so that a reset later than the period's end is measured and judged by the row's 5 ns instead of stopping the bench. The crossing has not been run again with it.

Runs: tools/crossings.py at ss_cold (monitor bench, 823 CPU-s, stopped); the waveforms of its power run (power.npz) read again for the fall of each tap.

Rerun on commit a1ee00b, with the power run going 1.5 ns past the period: the bench ended normally at ss_cold, and the last fine taps were low 4.835 ns after the falling reference edge, 0.165 ns inside the 5 ns of monitor_reset (doc/crossings.md).
