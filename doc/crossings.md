# Crossings

The sign-off corners pair slow devices with high temperature and fast devices with low temperature. The crossings below pair them the other way, and the passives against the devices, which the supply and temperature ranges allow as well. Each block's shortest bench ran once at each crossing with `make crossings` (tools/crossings.py, two runs at a time, one ngspice thread a run) on commit 37c28a5. Every leaf is simulated from its schematic netlist except the capacitor bank, which is simulated from its Magic extraction with the parallel fingers merged (build/extracted/bank.merged.spice), as in the sign-off. The transistor loop ran at the first two crossings, and the monitor ran last. Every figure below is from that run and is read from build/crossings/results.csv, except the monitor's, which ran again at all four crossings on commit a1ee00b (`tools/crossings.py --only monitor -j 4`, 28.9 CPU-minutes) after its input stage and its model changed. The 18 runs of the first took 104.3 CPU-minutes.

| Crossing | Devices | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | -40 °C | 1.14 V | wcs |
| ff_hot_low | ff | 125 °C | 1.14 V | bcs |
| ss_bcs | ss | 125 °C | 1.14 V | bcs |
| ff_wcs | ff | -40 °C | 1.26 V | wcs |

Of the first run's 14 runs apart from the monitor's, eleven ended normally, and every row that their benches carry is met at every crossing where they ran. Three stopped before they printed a figure, so their rows have no value at that crossing. The monitor's four later runs ended normally, and one row misses at one crossing (see Monitor).

| Bench | Crossing | Where it stopped | Note |
|---|---|---|---|
| loop | ss_cold | operating point of the whole loop (loop_op) | crossing-ss-cold-operating-point |
| pump | ss_cold | operating point of the tank runs (tank_op) | crossing-ss-cold-operating-point |
| vco | ff_wcs | frequency window of code 9 with two rising crossings | crossing-vco-window-ff-wcs |

At ss_cold the resistors and capacitors are those of the ss corner, so for the vco bench, whose rows the sign-off runs at both temperature ends, this crossing is the ss corner at -40 °C. The divider divides by 32 at ss, -40 °C, 1.14 V, both as a chain on the tank (divider bench) and at every band of the oscillator (vco bench, row divider_count).

## Divider and window comparators

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ratio of the whole divider | - | 32 | 32 | 32 | 32 |
| chain_ratio | divider_ratio, exactly 16 | 16 | 16 | 16 | 16 |
| tspc_toggle_max_ghz | divider_toggle, at least 1.9 | 2.2 | 2.4 | 2.4 | 2.4 |
| cml_swing_v (differential) | - | 0.263 | 0.333 | 0.287 | 0.384 |
| c2c_duty_pct | - | 49.5 | 48.7 | 48.8 | 49.2 |
| ibias_c2c_ua (from the V/R branch) | - | 17.5 | 21.3 | 20.9 | 20.0 |
| win_range_errors | window_range, at most 0 | 0 | 0 | 0 | 0 |
| divider_power_uw | - | 758 | 1100 | 957 | 1128 |

## Oscillator and bank

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| fmin_ghz | range_low, at most 3.12 | 2.818 | 2.920 | 2.983 | stopped |
| fmax_ghz | range_high, at least 3.28 | 3.413 | 3.445 | 3.534 | stopped |
| overlap_min_mhz | band_overlap, at least 0 | 26.0 | 22.8 | 29.5 | stopped |
| landing_margin_mv | band_landing, at least 0 | 236 | 291 | 302 | stopped |
| swing_min_v | tank_swing_min, at least 0.1 | 0.277 | 0.301 | 0.306 | stopped |
| swing_max_v | tank_swing, at most 0.5 | 0.344 | 0.324 | 0.335 | stopped |
| startup_margin (code 31) | vco_start_margin, at least 2 | 3.36 | 2.88 | 2.90 | stopped |
| div_miscount_bands | divider_count, at most 0 | 0 | 0 | 0 | stopped |
| cmldiv2_unsaturated | divider_saturation, at most 0 | 0 | 0 | 0 | stopped |
| div_toggle | divider_toggle_top_band, at least 1 | 1 | 1 | 1 | stopped |
| kvco_lo / mid / hi (MHz/V) | kvco_window rows, 60 to 150 | 88.8 / 102.6 / 73.1 | 73.7 / 80.1 / 81.2 | 77.9 / 102.2 / 75.9 | stopped |
| outbuf_duty_pct | output_duty, 45 to 55 | 51.1 | 51.0 | 51.4 | stopped |

The extracted bank adds its wiring capacitance to the tank, which lowers the top of the range more than its bottom. At ff_wcs the tank ran in every band, but the bench's frequency windows, which assume a band frequency above what this crossing gives, held too few periods for the bench to read them.

## Pump and PFD

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| static_phase_error_ps | static_phase_error, -20 to 20 | stopped | -5.21 | 12.05 | -6.17 |
| updn_mismatch_pct | pump_matching, at most 2 | stopped | 0.94 | 0.75 | 0.85 |
| charge_mismatch_pct | pump_charge, at most 2 | stopped | 1.50 | 0.47 | 0.93 |
| startup_up_pct | pump_start, at least 80 | stopped | 82.0 | 85.7 | 82.2 |
| ref_spur_dbc | ref_spur, at most -42 | stopped | -58.8 | -54.5 | -60.2 |
| icp_up_ua | - | stopped | 558 | 505 | 529 |

## Monitor

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| step_ps | monitor_step, 2 to 6 | 4.448 | 2.168 | 3.059 | 2.702 |
| span_error_steps | monitor_accuracy, at most 1.5 | 1.346 | **1.529** | 1.426 | 1.493 |
| replay_error_steps | monitor_replay, at most 1.5 | 0.806 | 1.210 | 0.974 | 1.024 |
| inbuf_mode_skew_steps | monitor_mode_skew, -0.1 to 0.1 | -0.042 | -0.054 | -0.051 | -0.045 |
| line_reset_ns | monitor_reset, at most 5 | 4.835 | 1.753 | 2.965 | 1.509 |
| power_idle_uw | monitor_idle, at most 10 | 0.341 | 6.685 | 0.741 | 0.696 |
| power_active_uw | - | 829 | 990 | 891 | 1147 |
| inl_untrimmed_steps | - | 0.043 | 0.023 | 0.034 | 0.034 |

The monitor has no resistors or capacitors of the kit, so ss_bcs and ff_wcs repeat the ss and ff corners' figures of the sign-off run. At ff_hot_low the calibrated monitor reads within 1.529 steps over the span, 0.029 step beyond monitor_accuracy's limit. This is not mended and stands in signoff/pending as crossing_monitor_ff_hot_low. At ss_cold the line reset now completes within the run, 0.165 ns inside monitor_reset's 5 ns. The step at ss_bcs (3.059 ps) is above the 3 ps of the stretch row monitor_step_stretch, which is a goal and not a limit.

## Transistor loop

The loop bench measured the blocks at the crossing, fitted the models, ran the model's band search, and closed the whole transistor deck from the band that the search chose. At ss_cold the bench stopped after the search, in the operating point of the loop deck.

| Figure | Row and limit | ss_cold | ff_hot_low |
|---|---|---|---|
| band_code (search_code_error) | - | stopped | 12 (0) |
| held_cycles | lock_corners, at least 20 | stopped | 29 |
| lock_time_ns | - | stopped | 228 |
| margin_deg | loop_margin, at least 45 | stopped | 52.3 |
| search_vctrl_dev_mv | search_hold, at most 10 | stopped | 0.028 |
| step_error_pct | model_agreement, at most 20 | stopped | 19.4 |
| power_mw | power, at most 36 | stopped | 8.99 |
| wall_s | - | stopped | 950 |

At ff_hot_low the step response of the transistor loop and that of the model differ by 19.4%, 0.6 points inside the limit of model_agreement.
