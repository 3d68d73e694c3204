# monitor: run time of the in-place benches

The monitor, monitor_drift and monitor_cases benches spent 159 of the 294 CPU-minutes of the clean-clone sign-off run. Almost all of it is transient analysis of the whole transistor monitor (1,870 MOSFETs) in one shared-library ngspice run, at 35 to 50 CPU-s a transient. A run at tt held 20 such transients, a mismatch sample that stops at moncal's failure 12, and tt_sample_2 24.

## Where the time went

A table transient at tt runs 2.50 ns and a threshold search 2.72 ns. The 5 ps maximum step sets every step: tables_1 takes 515 time points with no rejected point, and only the points after the sources' breakpoints are shorter. Each point costs about 3.2 Newton iterations (1,656 in tables_1), and each iteration about 20 ms, almost all of it in loading the PSP devices. Three further costs were found.

| Cost | Share of a transient | Cause |
|---|---|---|
| operating point | 9% (168 iterations) | 100 plain Newton iterations fail on the latches before dynamic gmin stepping converges in 68 |
| decision counter | about 10% of the load time | one B source over the 64 nets of the 16 comparators, whose derivatives are evaluated at every iteration of every transient, although only the path cases use it |
| repeated search passes | 4 of 20 transients at tt, 2 of 12 in each failing sample, 2 of 21 in monitor_cases | a pass whose knobs cannot move repeats the codes of the pass before, and its result is the same to the bit |

The table pulses also ran past the line ends: at tt the last line end rises at 2.18 ns and the pulse stops at 2.50 ns, because the stop comes from the typical table's shape.

## Time step

The cell tables of the tt corner were measured at maximum steps of 5, 10 and 20 ps on the same netlist, and the 10 ps run went on through calibration. The 5 ps figures are those of the clean-clone run, which this bench reproduces exactly.

| Maximum step | Points in tables_1 | Iterations | step_ps | Largest change of a table entry | Calibration thresholds | moncal trims |
|---|---|---|---|---|---|---|
| 5 ps | 515 | 1,824 | 2.9702 | | | |
| 10 ps | 267 | 1,174 | 2.9590 | 0.49 ps (0.16 step) | within 0.015 step | 23 of 45 differ (c1 9 to 6) |
| 20 ps | 143 | 737 | 2.8417 | 2.36 ps | not run | not run |

At 10 ps the step moves by 0.011 ps and the trims that moncal finds change by up to three codes. Whole runs at tt with every change below in place, at 7 and 10 ps against 5 ps, confirm it:

| Maximum step | Trims that differ | Largest threshold change | span_error_steps | step_ps | Transients | CPU-s |
|---|---|---|---|---|---|---|
| 5 ps | | | 1.507 | 2.970 | 16 | 566 |
| 7 ps | 21 of 45 | 0.285 step | +0.091 | -0.006 | 16 | 545 |
| 10 ps | 23 of 45 | 0.59 step | +0.235 | -0.011 | 22 | 595 |

A coarser step moves the calibrated thresholds by far more than 0.03 step, and at 10 ps the searches need more passes, so that the run costs more than at 5 ps. The bench stays at 5 ps. A reltol of 3e-3 removed 2% of the iterations and `bypass` changed nothing, so neither was kept.

## Changes

| Change | Effect on the figures |
|---|---|
| Monitor.run keeps every transient with its sources, options, stop and step, and returns the earlier result where all of them are the same. Sources are altered only when they change. | none, the result is the same |
| The session's operating points start with gmin stepping (`noopiter`). | none in any printed digit, and the 93 tap crossings of tables_1 move by less than 0.1 fs |
| Each comparator has its own decision source (4 nets), and `done` sums the 16. | none |
| Table pulses 3, 5 and 6 stop at the first point where the two latest line ends are above 0.6 vdd, and run again in full if any cell net has not risen by then. Pulse 1 seeds the threshold search, pulse 2 gives the early leans and pulse 4 the decision time, so they run on. | none, the points before the stop are those of the whole run |
| Each transient's log line gives its time points and Newton iterations, and a run that fails still logs its CPU time. | |

Other candidates were measured and left. Merging the power and idle runs would save one operating point (about 1.5 CPU-s a run) and would start the active period from a state left by the idle one. Each of the four path cases sets the path skew of the comparators nearest it, and these skews spread by up to 0.16 step over the pairs, so none can be dropped without moving the thresholds by more than 0.03 step. A larger step in the replay deck or in the input-stage deck would change the cell delay that places the leans.

## Results

Every run below printed the same figures as the clean-clone run of f8cc9d4 in every digit (28 figures of the monitor bench, 21 of monitor_drift, 27 of monitor_cases), and the failing mismatch samples stopped with the same message. The paired runs were made at the same time on the same netlist, the bench before the change from a copy of f8cc9d4, so that the machine's load acted on both alike. The other "before" values are those of the clean-clone run. The machine ran 6 to 10 loads on 8 cores throughout, which moves a run's CPU time by up to 20%.

| Bench, run | CPU-s before | CPU-s after | Transients before | Transients after (reused) |
|---|---|---|---|---|
| monitor tt, paired | 793.4 | 566.2 | 20 | 16 (4) |
| monitor tt | 790.3 | 550.8 | 20 | 16 (4) |
| monitor ss | 733.8 | 685.2 | 16 | 16 |
| monitor ff | 552.6 | 440.2 | 16 | 16 |
| monitor tt_sample_2 | 900.0 | 856.7 | 24 | 24 |
| monitor tt_sample_1, stops at moncal's failure at k3 | 449.5 in transients | 346.5 in transients | 12 | 10 (2) |
| monitor_drift tt | 516.4 | 409.9 | 13 | 13 |
| monitor_drift ss | 733.8 | 594.8 | 15 | 15 |
| monitor_drift ff | 432.6 | 346.3 | 13 | 13 |
| monitor_cases tt | 846.3 | 614.7 | 21 | 19 (2) |

From single transients measured side by side, a run without repeated passes should gain about 15% (operating points 5%, decision sources 9%, table pulses 3 to 4%), and a run with them gains a further 10 to 20%. Over the 15 runs of the three benches this comes to about 120 CPU-minutes where the clean-clone run took 159. To bring the whole sign-off under its 180 CPU-minutes, these benches would need about 55. With the transient count at its floor for the present algorithm and the step held at 5 ps, the rest can only come from a coarser step with its changed trims, or from fewer runs. Note that a mismatch sample that calibrates runs about 24 transients instead of 10, so each sample that stops failing adds about 8 CPU-minutes.
