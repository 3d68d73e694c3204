# moncal: both centring searches left their residual on the same side

Step 4 searched k9 (with f5_1 off) and k8 (with o1 off) for the lowest setting of the offset cells' trims that reads high, and took the mean of the two positions. Both residuals lie above their flips, so the mean kept their average, up to one trim step of the offset cells (0.17 to 0.27 step). The zero reading moved by as much, and every reading with it.

On the typical tables the calibrated centre (the mean of the k8 and k9 thresholds, less the input stage's difference between calibration and run) sat 0.064 step low. With o2's reversed difference 0.55 ps long (case_cal_centre) it sat 0.157 step low.

## Fix

After the offset cells reach the mean position, what is left is read at k9 on the f5 pair and at k8 on the f4 pair, each in the setting of its own search, and the first half of every line is then moved by the mean of the two readings in a pass of eight cycles. The first halves are kept as positions after step 3 for this. A first half taken out of range is a calibration failure naming the cell.

Searching k8 for the highest setting that reads low instead was not taken. When both comparators flip on the same trim step, which is the usual case, the mean of the two positions falls half-way between settings, and rounding it leaves the same residual with the other sign.

## Results

| Case | Figure | Before | After |
|---|---|---|---|
| cal_centre | centre on the typical tables (steps) | -0.064 | +0.009 |
| cal_centre | centre with o2 0.55 ps long (steps) | -0.157 | +0.007 |

Runs: case_cal_centre with the sequencer before and after, each compiled alone with the monitor model on the tt tables; the sweep of o2's reversed difference from +0.1 to +1.0 ps before the change; the whole logic bench after.
