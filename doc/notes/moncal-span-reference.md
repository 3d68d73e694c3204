# moncal: fine spans followed the raw difference of their branch cell

Step 3 matched each fine line's span to the coarse cell ahead of its branch, set reversed. A reversed cell shows its reference-path load alone, because its trim stays on the signal path, so the line was matched to that cell's raw difference and not to the difference that step 2 had made equal to c1's. The first line, after o5, followed o5, which step 2 never matches.

In case_cal_span_reference c2's loads and o5's reference-path load are 5% long (0.2 step). Against the mean move of the other lines, k6 (end of line 3) moved by -0.175 step and k2 (end of line 1) by -0.324 step.

## Fix

Lines 2 to 8 are spanned against c1 reversed, which lies ahead of all of them and is the reference of step 2. Line 1 is still spanned against o5, and o5's difference against c1's is read in step 2 in place of a match of c1: with o5 reversed and c1 on, at k3 on the f2 pair (less k3's null reading) and at k4 on line 2's second pair. Half of that error offsets each half of line 1, so its span and its half span follow c1 as the other lines do.

Offsetting only the first half of line 1 by the whole error was tried first. It placed k2 right but left k1 half of o5's error off (0.1 step at 5%), and was dropped.

## Results

| Case | Figure | Before | After |
|---|---|---|---|
| cal_span_reference | k1, k2, k5, k6 against the other lines (steps) | -0.111, -0.324, -0.085, -0.175 | -0.020, -0.111, +0.004, +0.004 |

With o5's reference-path load alone scaled by 0.95 to 1.07, k2 ends within 0.09 step of the other lines after the change. The remaining offset is the span search's own residual, up to one line position (0.39 ps, 0.12 step, where bits 3 and 2 change), which either of the two compared calibrations may leave.

Runs: case_cal_span_reference with the sequencer before and after, each compiled alone with the monitor model on the tt tables; the o5 sweep after; the whole logic bench after.
