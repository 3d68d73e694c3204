# monitor: cell mismatch beyond the reach of the trims

Measured in place in mismatch sample 1 at tt, the difference of a cell's two paths (signal less reference, both at trim 8 and difference off) spreads with a standard deviation of 2.08 ps over the 33 fine cells and 2.62 ps over the 12 coarse cells, about 0.7 and 0.9 step. The plan's error budget (design review finding 2) assumed about 0.35 step a cell. The switched loads themselves match well: the fine difference spreads by 0.14 ps (5%) and trim bit 3 by 0.26 ps.

With every cell at difference off and trim 8, the comparators of that sample see these skews on their own taps in calibration:

| Comparator | k1 | k2 | k3 | k4 | k5 | k6 | k7 | k8 | k9 | k10 | k11 | k12 | k13 | k14 | k15 | k16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Skew (steps) | 0.97 | 0.77 | 5.46 | 5.88 | 1.12 | -0.06 | 1.64 | 1.01 | 2.34 | 2.76 | 2.23 | 2.58 | 2.06 | 2.42 | 0.26 | -1.18 |

k3 is nulled in step 1 of the calibration by the trim of c1 (about ±1.5 steps) and then by its own code (±2 steps), which together reach 3.5 steps against the 5.4 steps that it needs after k1's null. moncal, run on the cell tables of that sample with every comparator threshold set at +0.125 step (the value measured in place at tt without mismatch), ends with its failure flag and element 47, that is k3. The monitor bench stops there on that sample, as it must when moncal flags a failure, so the sample gives no span or replay error. The cal search of the bench cannot bracket k3 and k4 on their own taps in that sample either, because their knobs (the trims and selects of f2_1 and f2_3) reach only about 2.6 steps.

The cause is in the cells, not in the tables or in moncal: a 5-cell stretch of the line (c1 and the two fine cells of line 2 against the two of line 1) carries about 1.8 step of mismatch (one sigma), where the knobs of one null hold 3.5 steps.

## Attempts

No cell was changed. The attempts below were run on the model alone, as moncal with the typical tables of model/monitor_params_tt.txt and random path differences added to every cell (fine 2.08 ps, coarse 2.62 ps, one sigma) and a random shift to every comparator's thresholds (1.45 ps, about 0.5 step, an assumption where no in-place spread over samples exists yet), 12 draws with a fixed seed each.

| Attempt | Calibrations that failed |
|---|---|
| mismatch as measured | 5 of 12 |
| half that mismatch, as cells with four times the gate area would give | 0 of 12 |
| coarse trim weights doubled, mismatch as measured | 8 of 12 |

Doubling the coarse trims does not help, because moncal reads each coarse residual in units of a fine pair position that assume the drawn coarse trim. Larger devices in the cells' inverters and loads are the fix that the model supports; they change the step, the loads and the power, and have not been drawn.

Runs: the monitor bench in mismatch sample 1 at tt (build/h-montr/s1), moncal on that sample's tables in Icarus (build/h-montr/s1cal), and the model draws (build/h-montr/mc).
