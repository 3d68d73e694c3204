# moncal: a fine span matched to one trim step missed its 0.1 step

Step 3 matched each fine line's span by stepping its four trims together and then one trim at a time until the line's tap-4 comparator flipped. The search stops on the first code that reads high, so a span ends anywhere within one trim step above its match. On the transistor tables at tt the fine trim bits weighed 0.522, 1.012, 2.284 and 4.642 ps, so a single step was 0.52 ps (0.18 step) and 0.82 ps between codes 7 and 8, where bits 2 and 3 are about 12% too strong. Two calibrations of the same line can then differ by up to one of those steps. In case_cal_span (line 3's four differences 10% large, a span 0.4 step long) the typical calibration ended 0.14 ps above its flip and the perturbed one 0.53 ps above it, and line 3's span came out 0.132 step off against the 0.1 step that the error budget gives the trim residual.

## Fix

The fine cell's trim bits now weigh 1, 3, 8 and 16 times bit 0 (0.269, 0.798, 2.094 and 4.217 ps at tt). Bits 1 and 0 of two cells together reach every multiple of bit 0 up to 8, which is bit 2, so any two fine cells step evenly by one bit 0 (0.09 step) while each cell keeps a range of about -1.4 to +1.0 step. Bit 0 is a half-width device, bit 1 three devices of 0.28 um, and each bit's local wire is estimated in proportion to its units. The fixed 0.5 fF of local wire on every bit had made bits 2 and 3 strong. Bit 3 is drawn slightly wide to weigh twice bit 2. The reference path's matching devices follow the same sizes.

The sequencer searches fine cells by position in units of bit 0 instead of by code:

- The tap-4 null of step 1 moves the pair f3 and f4 together, one bit 0 a position, with the pair's zone set to 8 positions (about the 2.1 ps that four code steps gave).
- Step 3 starts from the positions that step 1 left and shares every position evenly between the line's halves (f1 and f2, f3 and f4), so the half span takes half the correction to within one bit 0. The line moves by a bit-2 step in each half until the comparator flips, and the bracket is then halved to the lowest position that reads high (four trials). A step that would leave the range is cut to the largest power of two that stays in it, so a failure is flagged only with a code at its end. case_cal_span_range checks this with c2's reversed difference 2.5 times its size, which no span of line 3 can match. A version that flagged the failure on the first bit-2 step out of range stopped with no code of the line at an end and fails that case.

The coarse cell and the other searches are unchanged.

The new search put more logic behind each trial's vote, and the comparator bits reach moncal from the falling-edge capture, half a cycle before the rising edge that decides. A trial now ends one cycle after its last sample and decides on the registered count alone, so a calibration takes 579 reference cycles instead of 361. Synthesised alone with Yosys onto sg13g2_stdcell and repaired by OpenROAD at the slow 1.08 V, 125 C library with no wire load, moncal has 1.49 ns of slack at 100 MHz where the previous version missed by 0.38 ns, and its area grew from 47,900 to 59,000 um2. This is an estimate from synthesis only, not a placed run.

## Attempts

| Attempt | Tables | Line 3 span (steps) | Result |
|---|---|---|---|
| four trims together (first sequencer) | tt, transistor | -0.411 | missed |
| single trims alternating between halves | tt, transistor | -0.132 | missed |
| trim bits evened to binary, 0.522 ps LSB, sequencer unchanged | tt with binary bits, each cell's code-8 delay kept | +0.117 | missed, since a binary LSB of 0.18 step still exceeds 0.1 |
| fine LSB halved, bits 0.261 to 2.088 ps, sequencer unchanged | as above, halved bits | +0.029 | every case met, but each fine cell's range halves to about 0.7 step and 1 of 40 random copies ran out of range at k14's null (0 of 40 before) |
| bit 0 halved, bits 1 to 3 binary, search on bits 3 to 1 and then bit 0 cell by cell | as above, bit 0 halved | +0.029 | a line's halves ended a whole bit-1 step apart, and the worst threshold of case_cal_typical rose to 0.273 step against 0.25 |
| bits 1, 3, 8 and 16 times bit 0 with the position search | as above, those weights | +0.029 | every case met, the worst threshold of case_cal_typical 0.182 step |
| the same, on the redrawn cell | tt, transistor | +0.033 | every case met |

The attempts between the second and the last ran on copies of the tt tables with the fine trim bits replaced and each cell's delay at code 8 kept, in the model only. The random copies add to the typical tables a cell latency of 0.35 step rms, a comparator offset of 0.5 step rms, 2% on each load and 3% on each trim bit, with fixed seeds.

## Results

On the transistor tables at tt the logic bench passes all 16 cases, with case_cal_span_range added. The calibration cases give:

| Case | Figure | Before | After |
|---|---|---|---|
| cal_span | line 3 span, half span (steps) | -0.132, +0.074 | +0.033, -0.029 |
| cal_line_loads | line 6 span, half span (steps) | -0.041, +0.189 | -0.010, +0.031 |
| cal_coarse | taps after c4, mean shift (steps) | -0.002 | -0.003 |
| cal_typical | worst threshold, worst reading (steps) | 0.181, 1.181 | 0.180, 1.180 |

Swept over line 3's differences from 0.80 to 1.30 of nominal in steps of 0.01 (51 runs of case_cal_span's body), the span ended at worst 0.049 step off and the half span 0.062 step, against 0.222 and 0.161 step before (15 of the 51 spans were over 0.1 step). The span still calibrates with the line's differences at 0.2 and 2.2 of nominal, and at 3.0 the calibration fails naming f3_4. On 120 random copies of the tables each design failed the same 2 calibrations, where the comparator codes of k5 and k15 ran out at coarse-cell nulls, and the median of the worst threshold was 0.285 step against 0.305 before.

The monitor bench still meets its rows at tt, ss and ff (step 2.797, 2.890 and 2.567 ps, line reset 2.2, 3.05 and 1.56 ns, idle power 1.40, 1.83 and 1.41 uW). The chain deck at each corner gives the largest step of a fine pair as 0.269 ps at tt, 0.285 ps at ss and 0.305 ps at ff (about 0.11 step at ff), and the smallest as 0.228, 0.249 and 0.137 ps.

Runs: case_cal_span, case_cal_typical, case_cal_coarse, case_cal_line_loads and case_cal_stuck on each table set above; case_cal_span_range on the final sequencer and on the version without the cut step; the sweep of line 3's differences before and after; 40 and 120 random copies through case_cal_typical; montables at tt on the redrawn cell; the chain deck at tt, ss and ff; the monitor bench at tt, ss and ff without mismatch samples; the whole logic bench on the new tables.
