# moncal: centring on the mean of two flip codes was off by 0.3 step

Step 4 first found the offset trim position at which k9 turned high and the one at which k8 did, and set the offset cells to the mean of the two positions. On the typical tables every threshold then lay 0.23 to 0.36 step below ideal, a common error from the centring alone. The trim codes do not step evenly: 8 to 7 takes 0.82 ps (fine) and 0.88 ps (coarse), 8 to 9 about 0.5 ps. The k9 flip sat among the large steps below mid-scale and the k8 flip among the small ones above, so the mean of the two positions was not the mean of the two delays.

Each centring search now shifts its threshold one fine difference toward zero (f5_1 off for k9, o1 off for k8), so both comparators flip at the centre itself and the two positions lie within a step of each other. The mean of two near positions no longer depends on the code steps. The worst threshold error on the typical tables fell from 0.356 to 0.181 step and the worst reading error from 1.356 to 1.181 steps.

A centre taken one position lower, to offset the half step that every null leaves by stopping on the first code that reads high, was tried and dropped. From mid-scale that position is the 8-to-7 step, which overshoots, and two of the eight random copies of the tables came out 0.3 step worse.

Runs: case_cal_typical on the typical tables, before and after; the eight random copies of note moncal-code-first-accumulates.
