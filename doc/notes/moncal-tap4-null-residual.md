# moncal: the lead of a line moved its tap-4 threshold by the tap-2 null residual

Each line's first half was offset by one lead, which held the residual of the coarse null at the line's tap-2 comparator and the errors of the matches ahead. The first half sits ahead of both taps, so the tap-4 threshold moved by the null residual too. That comparator had been nulled on its own pair in step 1 and spanned there in step 3, so it carried no coarse residual and the lead put one into it.

In case_cal_null_residual comparator k3's offset is 0.5 ps low, so the null of c1 ends about two positions above its flip (null reading -2). The calibration brought k3 back to within 0.004 step of the typical calibration and moved k4 by +0.163 step.

## Fix

The second half of every line is now offset as well, by the difference between the tap-4 and tap-2 leads. For lines 1 and 2 that is the null reading with its sign reversed, and for the later lines the match reading less the line's own match error. The tap-4 threshold then takes only the errors of the matches ahead of it. A second half taken out of range by its offset is a calibration failure naming the cell.

## Results

| Case | Figure | Before | After |
|---|---|---|---|
| cal_null_residual | k3, k4 against the typical calibration (steps) | +0.004, +0.163 | +0.021, -0.035 |

Runs: case_cal_null_residual with the sequencer before and after the change, each compiled alone with the monitor model on the tt tables; the whole logic bench after.
