# Crossings

The sign-off corners pair slow devices with high temperature and fast devices with low temperature. The crossings below pair them the other way, and the passives against the devices, which the supply and temperature ranges allow as well. Each block's shortest bench ran once at each crossing with `make crossings` (tools/crossings.py, six runs at a time, one ngspice thread a run) on the schematic netlists of commit 14c4fb7. The transistor loop ran at the first two. Every figure below is from that run and is read from build/crossings/results.csv.

| Crossing | Devices | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | -40 °C | 1.14 V | typical |
| ff_hot_low | ff | 125 °C | 1.14 V | typical |
| ss_bcs | ss | 125 °C | 1.14 V | bcs |
| ff_wcs | ff | -40 °C | 1.26 V | wcs |

Every run ended normally, and every row that its bench carries is met at every crossing it ran. The divider divides by 32 at ss, -40 °C, 1.14 V, both as a chain on the tank (divider bench) and at every band of the oscillator (vco bench, row divider_count).

## Divider and window comparators

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ratio of the whole divider | - | 32 | 32 | 32 | 32 |
| chain_ratio | divider_ratio, exactly 16 | 16 | 16 | 16 | 16 |
| tspc_toggle_max_ghz | divider_toggle, at least 1.9 | 2.2 | 2.4 | 2.4 | 2.4 |
| cml_swing_v (differential) | - | 0.258 | 0.328 | 0.284 | 0.379 |
| c2c_duty_pct | - | 49.6 | 48.7 | 48.9 | 49.2 |
| ibias_c2c_ua (from the V/R branch) | - | 17.5 | 21.3 | 20.9 | 20.0 |
| win_range_errors | window_range, at most 0 | 0 | 0 | 0 | 0 |
| divider_power_uw | - | 765 | 1109 | 965 | 1137 |

## Oscillator and bank

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| fmin_ghz | range_low, at most 3.12 | 2.822 | 2.923 | 2.988 | 2.773 |
| fmax_ghz | range_high, at least 3.28 | 3.515 | 3.540 | 3.638 | 3.422 |
| overlap_min_mhz | band_overlap, at least 0 | 27.2 | 23.3 | 30.3 | 17.2 |
| landing_margin_mv | band_landing, at least 0 | 256 | 283 | 318 | 249 |
| swing_min_v | tank_swing_min, at least 0.1 | 0.284 | 0.309 | 0.311 | 0.338 |
| swing_max_v | tank_swing, at most 0.5 | 0.358 | 0.332 | 0.347 | 0.395 |
| startup_margin (code 31) | vco_start_margin, at least 2 | 3.39 | 2.91 | 2.93 | 3.73 |
| div_miscount_bands | divider_count, at most 0 | 0 | 0 | 0 | 0 |
| cmldiv2_unsaturated | divider_saturation, at most 0 | 0 | 0 | 0 | 0 |
| div_toggle | divider_toggle_top_band, at least 1 | 1 | 1 | 1 | 1 |
| kvco_lo / mid / hi (MHz/V) | kvco_window rows, 60 to 150 | 94.9 / 109.4 / 78.4 | 76.6 / 85.5 / 85.6 | 82.2 / 110.9 / 81.8 | 74.1 / 77.3 / 89.0 |
| outbuf_duty_pct | output_duty, 45 to 55 | 51.0 | 50.9 | 51.3 | 50.5 |

## Pump and PFD

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| static_phase_error_ps | static_phase_error, -20 to 20 | 10.38 | -8.43 | -4.31 | -9.24 |
| updn_mismatch_pct | pump_matching, at most 2 | 0.55 | 0.94 | 0.75 | 0.85 |
| charge_mismatch_pct | pump_charge, at most 2 | 1.59 | 1.67 | 0.74 | 1.04 |
| startup_up_pct | pump_start, at least 80 | 84.4 | 82.0 | 85.5 | 82.2 |
| ref_spur_dbc | ref_spur, at most -42 | -55.8 | -58.4 | -54.3 | -59.5 |
| icp_up_ua | - | 397 | 558 | 505 | 529 |

## Monitor

| Figure | Row and limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| step_ps | monitor_step, 2 to 6 | 4.242 | 2.070 | 2.905 | 2.670 |
| line_reset_ns | monitor_reset, at most 5 | 4.915 | 1.828 | 3.036 | 1.545 |
| power_idle_uw | monitor_idle, at most 10 | 0.333 | 6.433 | 0.733 | 0.684 |
| power_active_uw | - | 800 | 979 | 893 | 1144 |
| inl_untrimmed_steps | - | 0.104 | 0.043 | 0.061 | 0.070 |

The step at ss_cold (4.24 ps) is above the 3 ps of the stretch row monitor_step_stretch, which is a goal and not a limit. The line resets within 0.09 ns of its 5 ns limit there, the thinnest margin of the crossings. Two faults found at these crossings were mended before this run: no operating point at ss, -40 °C (note monitor-cold-operating-point) and an idle power of 10.23 µW at ff, 125 °C, 1.14 V (note monitor-idle-leakage-hot). The monitor has no resistors or capacitors of the kit, so ss_bcs and ff_wcs repeat the ss and ff corners' figures.

## Transistor loop

The loop bench measured the blocks at the crossing, fitted the models, ran the model's band search, and closed the whole transistor deck from the band that the search chose.

| Figure | Row and limit | ss_cold | ff_hot_low |
|---|---|---|---|
| band_code (search_code_error) | - | 12 (0) | 15 (0) |
| held_cycles | lock_corners, at least 20 | 41 | 44 |
| lock_time_ns | - | 110 | 78 |
| margin_deg | loop_margin, at least 45 | 55.6 | 51.3 |
| search_vctrl_dev_mv | search_hold, at most 10 | 0.026 | 0.031 |
| step_error_pct | model_agreement, at most 20 | 8.4 | 10.9 |
| power_mw | power, at most 36 | 6.25 | 9.12 |
| wall_s | - | 869 | 831 |
