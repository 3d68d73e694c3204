# DIAVERN datasheet

DIAVERN multiplies a 100 MHz reference to 3.2 GHz with a charge-pump PLL built around an LC oscillator in IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, -40 to 125 °C). A 5-bit capacitor bank sets the band. After a band search at start-up, a band controller steps the bank whenever the control voltage leaves a window that tracks the supply, so that the loop stays locked as the die warms or cools. A hierarchical Vernier monitor beside the loop compares the reference and feedback edges at the PFD inputs and reports their difference as a 16-bit thermometer code, and a calibration sequencer trims it at start-up and again at intervals in run.

Every analog block is a transistor schematic with estimated wire loads, apart from the capacitor bank, which is drawn and simulated from its extraction. The logic is synthesisable SystemVerilog. Real-number models of every block are fitted to block measurements at each corner and run the cold start, the calibration and the temperature ramp around the same logic. Each figure below names the run that made it and whether it comes from the schematic or the model. "The sign-off run" is the run that `bash .ci/run` made on a clean clone of commit 221c8cb, whose figures are also in the README's table of results. Every row it failed was on the pending list. It ended SIGNOFF FAIL only because the planted lock-detector fault could not be judged while the logic bench failed two cases without it, and that fault now stands on the pending list as well. The bank's own configuration ended SIGNOFF PASS in the same run.

## Pins

The IP is the analog macro (spice/diavern.spice) with the logic (rtl/diavern_logic.sv) beside it. The nets between them are listed in doc/logic.md (Ports of diavern_logic).

| Pin | Direction | Function |
|---|---|---|
| ref_in | in | 100 MHz reference |
| clk_out | out | 3.2 GHz CMOS clock, for a 100 fF load |
| rst_n | in | asynchronous reset of the logic, released synchronously |
| bus_sel, bus_write | in | register bus strobe and direction, synchronous to the reference |
| bus_addr[7:0], bus_wdata[15:0] | in | register address and write data |
| bus_rdata[15:0] | out | read data, one reference cycle after the strobe |
| locked, lol | out | lock, and the sticky loss-of-lock flag |
| vctrl | inout | control voltage, for test |
| vdd, vss | supply | 1.14 to 1.26 V |

## Start-up and calibration

After reset the logic enables the bias, holds the PFD in reset with vctrl preset to half the supply, searches the band by counting feedback cycles, releases the PFD and the preset together, waits for lock, calibrates the monitor and enters run. In run the band controller tracks the window comparators and the monitor is recalibrated every 655 µs, with its readings marked invalid meanwhile.

| Step | Reference cycles | Time |
|---|---|---|
| bias settling | 1024 | 10.24 µs |
| vctrl preset | 512 | 5.12 µs |
| band search, seven trials of 64 + 1024 cycles | 7616 | 76.16 µs |
| lock, at least 64 windows of 32 cycles | 2048 or more | 20.48 µs or more |
| monitor calibration | about 800 (typical model) | 8.0 µs |
| calibration interval in run | 65536 | 655.36 µs |
| lock time-out, back to preset | 16384 | 163.84 µs |

On the model at tt (model bench in the sign-off run), the cold start from reset reached run after 150.1 µs, the search chose band 10, the same code as the nearest band of the fitted tuning curves, and vctrl was released 213 mV inside the window. The state diagrams, the band controller's rules and the lock detector are in doc/logic.md.

## Registers

The register map is the table in doc/logic.md (Registers). In short: control (0x00) holds the band hold, tracking off and periodic calibration off bits; band setting (0x01) is the band applied under the band hold; command (0x02) restarts from preset, calibrates now or clears the statistics; status (0x03) gives locked, loss of lock, search done, reversal refused, calibration busy, done and failed, reading valid, lock time-out and the failing element; 0x04 to 0x07 read the band, the start-up state, the search count and the band steps; 0x08 to 0x0b read the last valid monitor reading, its minimum, maximum and saturation count; 0x40 to 0x6c and 0x70 to 0x7f read back the monitor's cell and comparator codes.

## Loop

The filter was sized from the oscillator gain, pump current and control-node capacitance measured on the transistor blocks at tt. The loop bench measures them again at every corner, and the table below is from the sign-off run (schematic).

| Corner | Band | Kvco (MHz/V) | Icp (µA) | Node (fF) | fc (MHz) | Margin | Lock time | Held cycles | Power |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 11 | 90.9 | 517 | 525 | 4.23 | 54.5° | 127 ns | 39 | 8.54 mW |
| ss, 125 °C, 1.14 V | 8 | 97.8 | 420 | 538 | 4.10 | 55.3° | 199 ns | 32 | 6.61 mW |
| ff, -40 °C, 1.26 V | 10 | 73.1 | 629 | 530 | 3.79 | 53.1° | 67 ns | 45 | 10.83 mW |

The filter is R = 19.5 kΩ (rppd) and C1 = 8.0 pF (cap_cmim), with the control node's own capacitance as C2. The margin includes the PFD's sampling lag. The loop starts from the band that the model's search chose at the same corner in the same run, from a 200 ps reference lead, and the held cycles are the reference cycles at the end of the run in which every feedback edge has the right count and lies within 50 ps of its reference edge. Lock time runs from the release to the first of them. Power is the whole supply current of the transistor loop deck with the monitor idle, averaged over the locked cycles. At ff, 125 °C and 1.14 V the loop locks in band 12 with 29 held cycles and a margin of 52.3° (`make crossings` on commit 37c28a5 with the extracted bank, doc/crossings.md). At ss, -40 °C and 1.14 V the whole loop's operating point found from scratch does not converge, so the loop and pump benches give no figure there (doc/notes/crossing-ss-cold-operating-point.md); the earlier crossings run, before the edge buffer and bank changes, locked there with 41 held cycles.

The model agrees with the transistors on the response to the same phase step: step_error_pct, the largest difference between the two phase-error trajectories as a share of the initial error, was 14.1%, 15.1% and 17.8% (limit 20%) at tt, ss and ff. It had risen to 21.7% at tt after the edge buffer gained two inverters and the bank became its extraction, and came back once the model started from the mean control voltage over whole tank periods, read the oscillator law after the tail gate had settled, and gave the pump the charge that its current sources' drains hold during a pulse (doc/notes/model-agreement-after-edgebuf.md).

## Oscillator and bank

The oscillator is a cross-coupled NMOS pair (384 µm) with an NMOS tail from the V/R branch, on a 2 nH differential coil modelled as a pi network. The tail follows the band code in five binary segments, so that the low bands, where the tank's loss is highest, get more current while the swing of the high bands stays under 0.5 V. The bank has 31 steps of 10 to 27 MHz: binary cap_cmim units for the three low bits and groups of eight units for the two top bits. PMOS varactors in two groups give a gain of 60 to 150 MHz/V over the whole window. doc/plots/tuning.png shows the tuning curves.

| Figure (vco bench, sign-off run, schematic with the extracted bank) | tt | ss | ff | Limit |
|---|---|---|---|---|
| lowest frequency, -40 / 125 °C (GHz) | 2.872 / 2.871 | 2.818 / 2.805 | 2.890 / 2.907 | at most 3.12 |
| highest frequency, -40 / 125 °C (GHz) | 3.425 / 3.435 | 3.413 / 3.411 | 3.407 / 3.429 | at least 3.28 |
| smallest band overlap (MHz) | 22.7 | 24.3 | 19.8 | at least 0 |
| largest single-ended swing, -40 / 125 °C (V) | 0.404 / 0.309 | 0.344 / 0.263 | 0.469 / 0.361 | at most 0.5 |
| start-up margin, -40 / 125 °C | 3.89 / 2.64 | 3.36 / 2.26 | 4.69 / 3.16 | at least 2 |
| bands that do not divide by 32 | 0 | 0 | 0 | at most 0 |

### Bank layout

The bank is drawn in Magic by layout/bank.tcl (`make layout`) and signed off as a drawn block in signoff/bank.toml: zero errors in the kit's KLayout DRC deck, an LVS match by netgen, and capacitance-only extraction. Its 31 unit cap_cmim cells per side each carry their own switch. The bits are nested about the bit-0 unit at the centre of the array (bit 1 beside it, then bits 2, 3 and the two interleaved groups of bit 4), with a dummy at each end, so that each bit's centroid sits at the centre. The varactors and fixed capacitors sit at one end and the bias string at the other. The benches simulate Magic's extraction with its parallel fingers merged into single instances (`make bank-extracted`), which leaves every vco figure unchanged to six digits and halves the vco bench's run time. doc/plots/bank_layout.png is drawn from the built GDS by tools/bank_plot.py.

| Figure (signoff/bank.toml in the sign-off run, extracted) | tt | ss | ff | Limit |
|---|---|---|---|---|
| largest step departure from the mean step, -40 / 125 °C (LSB) | 0.279 / 0.278 | 0.258 / 0.257 | 0.304 / 0.303 | at most 0.5 |
| area (µm²) | 37,863 | | | |
| extracted wiring capacitance (fF) | 818 | | | |

Against the schematic with its estimated wire loads, the extraction raises the bank's differential capacitance at code 0 from 541 to 602 fF and at code 31 from 1022 to 1028 fF at tt, so the LSB falls from 15.5 to 13.7 fF and the top of the range falls by about 100 MHz (vco bench in the sign-off run: 3.425 against 3.521 GHz at tt and -40 °C).

## Divider

The feedback divider is a CML divide-by-2 (cmldiv2, 250 µA tail, 1.6 kΩ loads), a differential converter to CMOS (cml2cmos, an NMOS pair on a 200 µA tail from the V/R branch), four TSPC divide-by-2 stages and the feedback edge buffer. The vco bench runs the whole divider on the tank at every band, and it divides by exactly 32 at every band, corner and temperature end, and at ss, -40 °C, 1.14 V (doc/crossings.md).

| Figure (divider bench, sign-off run, schematic) | tt | ss | ff |
|---|---|---|---|
| differential swing out of cmldiv2 (V) | 0.333 | 0.283 | 0.400 |
| converter tail reference from the V/R branch (µA) | 20.4 | 17.2 | 24.4 |
| converter output duty cycle (%) | 48.7 | 50.0 | 49.0 |
| highest TSPC toggle rate (GHz) | 2.4 | 2.4 | 2.4 |
| power of the whole divider (mW) | 1.04 | 0.83 | 1.33 |

## Charge pump and PFD

The pump steers its currents, and a replica branch with an op-amp sets UP equal to DN at the present vctrl. UP is split into a fixed part and a trimmed part, so that the replica loop can never pull UP below about 80% of its current at start-up. A class-AB follower holds the dump node at vctrl and sources or sinks the whole pump current.

| Figure (pump bench, sign-off run, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| UP / DN current at mid-window (µA) | 511.9 / 510.7 | 424.1 / 423.2 | 629.1 / 627.4 | |
| UP and DN difference over the window (%) | 0.78 | 0.88 | 0.76 | at most 2 |
| charge difference of 4 ns UP and DN pulses (%) | 0.46 | 0.57 | 0.70 | at most 2 |
| UP at start-up, vctrl at 0 V (% of nominal) | 81.0 | 87.3 | 81.3 | at least 80 |
| static phase error (ps) | 5.86 | 9.92 | -4.22 | -20 to 20 |
| reference spur (dBc) | -56.9 | -58.6 | -56.2 | at most -42 |
| PFD reset pulse (ps) | 216 | 299 | 152 | |

## Band control over temperature

The model bench ramps the die from -40 to 125 °C and back, 2 ms each way, with the band controller active, after a cold start at -40 °C. In the sign-off run no loss-of-lock flag was raised at any corner (temperature_ramp), and the phase error at the PFD stayed within 1.4, 4.1 and 4.1 ps at tt, ss and ff (ramp_max_phase_error_ps, model). The model bench measures the oscillator at each temperature in a session of its own, because at ss the -40 °C operating point did not converge from the 125 °C one (doc/notes/model-oscillator-op-at-ss-cold.md).

A band step lands vctrl inside the window with margin at every corner and temperature end (band_landing, vco bench). A trip of either window comparator gives exactly one band step of the sign that brings vctrl back (model_trip_above and model_trip_below, at every corner). After the release vctrl lies 224, 283 and 325 mV inside the window at tt, ss and ff (model_release_landing).

## Monitor

The monitor's input stage gates both paths off when idle and in calibration drives both from the reference edge. The gates of both select passes are driven by inverters inside the stage, so the calibration path does not depend on the cell that drives mon_cal (the benches drive it from sg13g2_buf_1). Coarse cells add a difference of about four steps and the fine lines one step, and 16 self-precharged comparators read the result. The step is a quarter of the first coarse cell's difference after calibration. A positive reading means that the feedback edge reaches the PFD inputs after the reference edge.

The monitor bench measures the tables of the transistor monitor of its own corner or mismatch sample in place (every cell's delays with its difference off, +d, -d and each trim bit, with every other cell along each path loaded to give the share of a load that the cell behind it takes, and every comparator's threshold on its own taps), runs moncal against the monitor model built from them, loads the codes it finds into the transistor monitor and measures the thresholds again in operation. The span error is the largest reading error over the whole span from these thresholds. The replay sends the edges of tests/cases/loop_edges_tt.csv (recorded from the typical transistor loop) through the transistor input stage, from a 50 Ω source and a tspc2 stage, and reads them against the calibrated thresholds; `make monitor-replay` sends every pair through the whole transistor monitor instead.

| Figure (monitor bench, sign-off run, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| step, first edge from rest (ps) | 2.970 | 3.059 | 2.702 | 2 to 6 |
| reading error over the span after calibration (steps) | 1.445 | 1.426 | 1.493 | at most 1.5 |
| reading error on the replayed loop edges (steps) | 0.931 | 0.974 | 1.024 | at most 1.5 |
| INL before trim (steps) | 0.027 | 0.034 | 0.034 | |
| reading error on the real paths at 0 and ±10 steps (steps) | 0.147 | 0.313 | 0.525 | |
| input stage skew in run less calibration, one edge on both inputs (steps) | -0.050 | -0.051 | -0.045 | -0.1 to 0.1 |
| largest cell trim as a share of its range | 0.71 | 0.43 | 0.43 | |
| largest comparator code as a share of its range | 0 | 0 | 0 | |
| line reset after the falling edge (ns) | 2.12 | 2.97 | 1.51 | at most 5 |
| active power (µW) | 1016 | 891 | 1147 | |
| idle power (µW) | 0.57 | 0.74 | 0.70 | at most 10 |
| codes found at -40 °C, judged at 125 °C (steps, monitor_drift) | 1.223 | 1.272 | 1.381 | at most 1.5 |

At ss the step in continuous operation is larger than this figure, because at 125 °C a disabled load node leaks to ground at rest and loads the first edge.

Under the 8 fixed-seed mismatch samples at tt no calibration completes. moncal flags a failure in six (at c2, k1, k3, k11 twice and k15, whose nulls or matches need more than the trim and code they hold), the thresholds of six comparators of sample 4 lie beyond the reach of their knobs, and in sample 2 k13 lies beyond its knobs and k16's calibration threshold is bracketed only within 2.82 steps. Measured in place, a cell's path mismatch spreads by 0.7 to 0.9 step, twice what the cells were sized for (doc/notes/monitor-cell-mismatch-beyond-trim.md), so the mismatch rows are not met. Cells resized to about four times the gate area (doc/notes/moncell-mismatch-sizing.md) brought it to 0.33 to 0.43 step in place. In monitor bench runs on those cells (schematic, outside the sign-off run) they read within 1.162, 1.269 and 1.154 steps over the span at tt, ss and ff, and calibrated mismatch sample 1, which then read within 1.534 steps over the span and 1.196 on the replayed edges (with the fine difference load 5% below its final value and the earlier edge file). They double the active power (2.3 mW at tt) and slow the line reset at ss, -40 °C and 1.14 V past the period, and their mismatch samples were not run to the end, so they are not in this design yet.

At tt the calibrated thresholds lie within 0.36 step of their ideal places except k16, 0.44 step high at -14.56, which sets the span error. They fall short of the span's ends by about 1.7% (a straight-line gain of 0.983), and the tap-4 thresholds sit about 0.1 step above the tap-2 ones. Before the edge buffer was given four inverters, the feedback edge reached the monitor slower than the reference edge, which calibration cannot see, and every threshold sat about one step low (2.147 steps at tt, doc/notes/monitor-fb-edge-slew.md).

On a copy of the transistor monitor with three deviations drawn into it and one calibration (monitor_cases, tt), fine line 2 with its loads 25% large ends within 0.125 and 0.043 step at its two thresholds, fine line 3 drawn 0.4 step long within 0.084 and 0.070 step, and c3 drawn 7.5% large moves k9 to k16 by 0.013 step on average and at most 0.135 step. The copy's reading error is 1.279 steps against the 1.45 of its row.

The monitor holds 1872 MOSFETs. It is not drawn, so its area is an estimate from its devices, not a measurement: their diffusion and gate fingers cover about 7,100 µm² (33 fine and 12 coarse cells, 16 comparators, 56 dummy loads and the input stage, from the schematic sizes), and with the usual factor of about three for wells, taps and wiring the monitor would take about 0.02 mm².

The calibration sequencer takes about 800 reference cycles on the typical model. `make monitor-cosim` co-simulates it with the transistor monitor at tt through d_cosim. It costs about 118 CPU-seconds a reference cycle, so a whole calibration takes about a day; the run started here had passed 110 cycles when this datasheet was written, following the same schedule of codes as on the model, and gave no final codes to compare with the table route.

## Power by block

All at tt from the sign-off run (schematic). The output and edge buffers and the window comparators are counted only in the whole loop's figure, and the logic's power is not estimated.

| Block | tt (mW) | Run |
|---|---|---|
| oscillator tail, code 0 to code 31 at -40 and 125 °C | 2.2 to 3.2 | vco bench, tank_current_ma at 1.2 V |
| divider, cmldiv2 to the feedback edge buffer | 1.04 | divider bench |
| charge pump with its op-amps | 1.76 | pump bench |
| bias | 0.08 | pump bench |
| PFD | 0.11 | pump bench |
| monitor, active / idle | 1.02 / 0.0006 | monitor bench |
| whole loop deck, monitor idle | 8.54 | loop bench, row power (at most 36) |

## Logic

The logic synthesises with Yosys onto sg13g2_stdcell into 8,526 cells and about 118,400 µm² with no latch (`make rtl-check`, typical library), of which the calibration sequencer takes 6,806 cells. In the sign-off run 19 of the logic bench's 20 cases pass and the reset test leaves no unknown output. case_tracking fails on the typical models refitted to the current blocks (doc/notes/logic-cases-after-model-refit.md). It has not been placed and routed, so its timing and power are not given.

## Plots

tools/plots.py writes doc/plots/tuning.png from the vco bench's run folders (ss at 125 °C, tt and ff at -40 °C) and doc/plots/lock.png from the loop bench's run folder at tt, both from the sign-off run with the extracted bank. tools/bank_plot.py draws doc/plots/bank_layout.png from the GDS that `make layout` builds.

## Not met or not yet characterised

The items below stand in signoff/pending with their reasons. The monitor's calibration completes in none of the eight mismatch samples, mainly because a cell's path mismatch (0.7 to 0.9 step) is twice what the cells were sized for, so the mismatch rows are not met. One logic bench case fails on the refitted typical models, so the lock detector's planted fault cannot be judged. The jitter budget and the logic's place and route with its timing rows are not built, two of the four planted faults are not written, and finding C2 of the review of the calibration change is open.

Outside the sign-off, at the crossings (doc/crossings.md, run on commit 37c28a5 before the model and bench changes of the sign-off run, the monitor again later): at ss, -40 °C and 1.14 V the loop's and the pump bench's operating points do not converge from scratch, so neither gives a figure there. The monitor bench ran again at all four crossings on commit a1ee00b (schematic). It met every row except monitor_accuracy at ff devices, 125 °C and 1.14 V, where it reads within 1.529 steps, and its line reset at ss, -40 °C and 1.14 V is 4.835 ns against 5.
