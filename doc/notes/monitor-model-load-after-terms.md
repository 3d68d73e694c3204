# monitor model: a load's share in the cell behind it

Once the input stage no longer depended on the driver of cal, the calibrated monitor's thresholds still sat high by 0.24 step on average at tt, 0.09 at ss and 0.35 at ff (intercept of a straight-line fit), and monitor_drift read 1.588 steps at ff against its 1.5. The monitor had met that row before only because the ideal source on cal made the run path about 0.09 step faster than the calibration path, which moved every threshold the other way.

Comparing each cell's delays in operation with the model's sums of its tables (tt, the pair nearest a zero difference) showed where the model was wrong. c1 and f1_1 were off by -0.19 and -0.16 step, every other coarse cell by less than 0.03 step. In operation both take their inputs from o5, which is reversed, so o5's reference output carries its load and its signal output does not. The in-place tables measure every cell with all cells in the same setting, so a cell's load also holds the slower edge that the loaded cell ahead hands on to it. Behind the reversed o5, c1's signal path does not get that share and its reference path does, a shift of about 0.57 ps. Calibration centres the zero reading on the model in exactly this configuration, so the whole line carried the error.

One more table pulse now takes both loads on in every other cell along each path (o1 off, o2 on, and on through the lines). A cell loaded there while the cell ahead is not gives its own share of the load, and one left off behind a loaded cell gives the share that the cell ahead adds to it. Each cell's table carries these as ref_after and sig_after. model/monitor_model.sv and inplace.tap_skews take a load less its after term, and add the after term where the cell ahead is loaded, so that a line of like cells sums as before. montables writes zero after terms, because its chains already charge each load with what it does to the cell after it.

At tt the after terms are 0.23 to 0.32 ps behind a coarse cell and -0.03 to 0.15 ps behind a fine cell. The pulse costs one more transient of the whole monitor, about 19 CPU-s at tt.

| Figure (steps) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| span error (monitor_accuracy, 1.5) | 1.700 | 1.445 | 1.499 | 1.426 | 1.716 | 1.493 |
| replayed loop edges (monitor_replay, 1.5) | 1.16 | 0.931 | 0.974 | 0.974 | 1.359 | 1.024 |
| codes from -40 °C judged at 125 °C (monitor_drift, 1.5) | 1.457 | 1.223 | 1.389 | 1.272 | 1.588 | 1.381 |
| mean offset of the thresholds | +0.237 | +0.096 | +0.094 | +0.099 | +0.345 | +0.140 |

The copy with three drawn deviations (monitor_cases, tt) read within 1.578 steps before and 1.279 after, against the 1.45 of its row, and its six case rows stayed met. The thresholds still fall short of the span ends by about 1.5% (gain 0.983 at tt), and the tap-4 thresholds sit about 0.1 step above the tap-2 ones. Neither was looked into further here.

Runs: benches/monitor.py at tt, ss and ff, with --drift at each, and with --cases at tt, before and after the change, with cal from sg13g2_buf_1 and the mended input stage, by hand outside the sign-off, on the schematic netlists. The figures after the change are the same as those of the sign-off run named in the README.
