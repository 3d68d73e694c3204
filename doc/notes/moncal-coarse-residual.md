# moncal: a coarse match left up to one coarse trim step and missed its 0.1 step

Step 2 matched each coarse difference by stepping the cell's trim until the first comparator downstream flipped, and stopped on the first code that reads high. On the tables measured after the tap pull-ups of the monitor cells were narrowed, the coarse trim bits weigh 0.556, 1.061, 2.398 and 4.722 ps at tt, so one code step is 0.51 to 0.78 ps (0.17 to 0.27 step) and a match ends anywhere within it above its flip. In case_cal_coarse (c3's difference 7.5% large) the typical calibration left c3 between 0.32 and 0.39 ps above its flip at code 8 and the perturbed one 0 to 0.07 ps above it at code 6. Every tap after c3 moved by +0.101 step against the 0.1 step of the case.

The null of step 1 leaves the same kind of residual on the coarse cell ahead of each tap-2 comparator. The match of that cell then takes the null's residual into its difference, so the thresholds of every later line carry the matches' residuals less their nulls' residuals.

## Fix

Each coarse null and each coarse match is now followed by a reading of its residual on the first fine pair ahead of the watched tap-2 comparator (fn_1 and fn_2 of line n), with the same position search in bit-0 units that step 3 uses. The pair steps down to the lowest position that reads high and goes back to where it was, so the reading changes no code. The match reading less the null reading is the error of the matched difference in bit-0 units. When a line's span has been found in step 3, its first half is offset by the line's lead: the null reading for lines 1 and 2, and for every later line its match reading plus the errors of the matches before it. Both thresholds of the line then move by the residual of the whole path ahead of them, to within one bit 0. A lead that takes the first half out of range is flagged as a calibration failure of that cell.

The first pair sits six positions above mid-scale (codes 10 and 10) from the start of step 1. On the present tables the fine bits weigh 1, 2.82, 7.68 and 15.7 times bit 0 (0.283 ps), so a pair steps by 0.233 to 0.283 ps within a multiple of 8 and by 0.39 ps where bits 3 and 2 change, which is the step from position 0 to -1. Readings taken downward from mid-scale fell on that step, and position 6 keeps residuals of up to 1.6 ps within bits 1 and 0.

The lead is applied in a cycle of its own after the span search, from the registered position, and the pair read after a match is decoded from the line index directly. Computed in the cycle that found the span, the lead sat behind the span's own adder and left moncal 0.016 ns of slack. The cycle of its own gave 0.181 ns, and the direct decode 0.811 ns (0.417 ns for the final text of the same logic, which differs only in how the failing cell of a pair is named).

## Attempts

| Attempt | Tables | c3 case, taps after c4 (steps) | Other cases |
|---|---|---|---|
| sequencer before this change | tt, transistor | +0.101 | the rest pass |
| residuals read downward from mid-scale and carried into each line's first half | tt, transistor | +0.101 | cal_typical passes (worst threshold 0.175 step), no others run |
| residuals read downward from position 6 | tt, transistor | -0.002 | all 16 cases pass |
| the same, with the lead applied in a cycle of its own | tt, transistor | -0.002 | all 16 cases pass |

In the second attempt the typical residual of c3 (0.32 to 0.39 ps) lay below the 0.39 ps first step of the pair, so both calibrations read 0 and nothing was carried.

A match searched from both sides, keeping the nearer of the two codes around the flip, was not tried. It needs the same fine reading to tell which code is nearer, and it leaves half a coarse step, 0.09 to 0.13 step, which is still over the budget where the code steps are largest.

## Results

| Case | Figure | Before | After |
|---|---|---|---|
| cal_coarse | taps after c4, mean shift (steps) | +0.101 | -0.002 |
| cal_typical | worst threshold, worst reading (steps) | 0.179, 1.179 | 0.103, 1.103 |
| cal_span | line 3 span, half span (steps) | -0.012, +0.010 | +0.012, +0.050 |
| cal_line_loads | line 6 span, half span (steps) | -0.019, -0.004 | +0.089, +0.031 |
| cal_span_range | failing element | 21 (f3_1) | 21 (f3_1) |
| cal_stuck | failing element | 49 (k5) | 49 (k5) |

In cal_line_loads the trim bits of line 6 are 25% large, so its own readings and the lead it passes on are in larger units than those of the other lines. Line 8 (k15 and k16) moves by +0.050 step there (-0.025 before), within the case's reading limit.

Swept over c3's difference from 0.80 to 1.30 of nominal in steps of 0.01 (51 runs of case_cal_coarse's body on the tt tables), the taps after c4 moved by at most 0.045 step, against 0.106 step before with 6 of the 51 over 0.1. The worst reading error over the sweep fell from 1.268 to 1.136 steps. The same sweep on two of the random copies below moved the taps after c4 by at most 0.073 and 0.063 step with every check of the case met, where the sequencer before this change failed a check of the case in 27 and 35 of the 51 runs. It ran c3's match out of range (failure at element 7) in 2 and 6 runs, and in the others moved the taps after c4 by up to 0.287 and 0.216 step, over 0.1 step in 25 and 29 runs. On 40 random copies of the tt tables (cell latency 0.35 step rms, comparator offset 0.5 step rms, 2% on each load and 3% on each trim bit, seed 7) no calibration failed before or after, and through case_cal_typical the median of the worst threshold went from 0.256 to 0.237 step and its largest value from 0.548 to 0.444 step.

The two new failure paths were driven by forcing signals in a copy of case_cal_typical. A drift of -60 positions forced at the last match reading takes line 8's first half out of range, and the calibration fails naming f8_1 with every code back at mid-scale. A comparator bit held high through a reading runs the pair to the end of its range, and the calibration fails naming f3_2 (null reading of line 3) or f4_2 (match reading of line 4).

A calibration takes 687 reference cycles on the typical tables instead of 564. moncal synthesised alone with Yosys onto sg13g2_stdcell (typical library) has 5,538 cells and 70,900 um2 against 4,552 cells and 58,600 um2 before (465 flip-flops against 390), and the whole logic 7,567 cells and 103,300 um2 against 6,456 cells and 89,600 um2, with no latch. Mapped onto the slow 1.08 V, 125 C library and repaired by OpenROAD with no wire load, with the comparator bits arriving 5.3 ns after the rising edge, moncal has 0.417 ns of slack at 100 MHz, where the version before this change has 0.787 ns in the same flow. These are estimates from synthesis only, not a placed run.

Runs: case_cal_coarse on each attempt; case_cal_typical on the second attempt; the whole logic bench on the last two; the monitor's calibration cases before and after, each compiled with the sequencer of that version; the sweep of c3's difference before and after; the 40 random copies through case_cal_typical before and after; the sweep of c3's difference on two of the random copies before and after; the forced failures of the lead and of both readings; Verilator's lint of moncal (no warning that the version before did not have); synthesis and timing of moncal before, on the third attempt and on the last.
