# DIAVERN datasheet

DIAVERN multiplies a 100 MHz reference to 3.2 GHz with a charge-pump PLL built around an LC oscillator in IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, -40 to 125 °C). A 5-bit capacitor bank sets the band. After a band search at start-up, a band controller steps the bank whenever the control voltage leaves a window that tracks the supply, so that the loop stays locked as the die warms or cools. A hierarchical Vernier monitor beside the loop compares the reference and feedback edges at the PFD inputs and reports their difference as a 16-bit thermometer code, and a calibration sequencer trims it at start-up and again at intervals in run.

Every analog block is a transistor schematic with estimated wire loads, apart from the capacitor bank, which is drawn and simulated from its extraction. The logic is synthesisable SystemVerilog. Real-number models of every block are fitted to block measurements at each corner and run the cold start, the calibration and the temperature ramp around the same logic. Each figure below names the run that made it and whether it comes from the schematic or the model. "The sign-off run" is the run that `bash .ci/run` made on a clean clone of commit 5290f10 (SIGNOFF OPEN), whose figures are also in the README's table of results.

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

On the model at tt (model bench in the sign-off run), the cold start from reset reached run after 149.0 µs, the search chose band 13, the same code as the nearest band of the fitted tuning curves, and vctrl was released 229 mV inside the window. The state diagrams, the band controller's rules and the lock detector are in doc/logic.md.

## Registers

The register map is the table in doc/logic.md (Registers). In short: control (0x00) holds the band hold, tracking off and periodic calibration off bits; band setting (0x01) is the band applied under the band hold; command (0x02) restarts from preset, calibrates now or clears the statistics; status (0x03) gives locked, loss of lock, search done, reversal refused, calibration busy, done and failed, reading valid, lock time-out and the failing element; 0x04 to 0x07 read the band, the start-up state, the search count and the band steps; 0x08 to 0x0b read the last valid monitor reading, its minimum, maximum and saturation count; 0x40 to 0x6c and 0x70 to 0x7f read back the monitor's cell and comparator codes.

## Loop

The filter was sized from the oscillator gain, pump current and control-node capacitance measured on the transistor blocks at tt. The loop bench measures them again at every corner, and the table below is from the sign-off run (schematic).

| Corner | Band | Kvco (MHz/V) | Icp (µA) | Node (fF) | fc (MHz) | Margin | Lock time | Held cycles | Power |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 13 | 94.6 | 496 | 559 | 4.20 | 53.8° | 257 ns | 26 | 8.53 mW |
| ss, 125 °C, 1.14 V | 11 | 105.1 | 417 | 553 | 4.33 | 54.3° | 248 ns | 27 | 6.66 mW |
| ff, -40 °C, 1.26 V | 13 | 80.5 | 633 | 567 | 4.13 | 52.1° | 67 ns | 45 | 10.96 mW |

The filter is R = 19.5 kΩ (rppd) and C1 = 8.0 pF (cap_cmim), with the control node's own capacitance as C2. The margin includes the PFD's sampling lag. The loop starts from the band that the model's search chose at the same corner in the same run, from a 200 ps reference lead, and the held cycles are the reference cycles at the end of the run in which every feedback edge has the right count and lies within 50 ps of its reference edge. Lock time runs from the release to the first of them. Power is the whole supply current of the transistor loop deck with the monitor idle, averaged over the locked cycles. At the crossings (ss at -40 °C and 1.14 V, ff at 125 °C and 1.14 V) the loop locked as well, with 41 and 44 held cycles (`make crossings`, doc/crossings.md).

The model agrees with the transistors on the response to the same phase step: step_error_pct, the largest difference between the two phase-error trajectories as a share of the initial error, was 16.9%, 17.1% and 15.4% (limit 20%) at tt, ss and ff.

## Oscillator and bank

The oscillator is a cross-coupled NMOS pair (384 µm) with an NMOS tail from the V/R branch, on a 2 nH differential coil modelled as a pi network. The tail follows the band code in five binary segments, so that the low bands, where the tank's loss is highest, get more current while the swing of the high bands stays under 0.5 V. The bank has 31 steps of 10 to 27 MHz: binary cap_cmim units for the three low bits and groups of eight units for the two top bits. PMOS varactors in two groups give a gain of 60 to 150 MHz/V over the whole window. doc/plots/tuning.png shows the tuning curves.

| Figure (vco bench, sign-off run, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| lowest frequency, -40 / 125 °C (GHz) | 2.875 / 2.874 | 2.822 / 2.809 | 2.893 / 2.909 | at most 3.12 |
| highest frequency, -40 / 125 °C (GHz) | 3.521 / 3.534 | 3.515 / 3.516 | 3.497 / 3.521 | at least 3.28 |
| smallest band overlap (MHz) | 23.3 | 25.5 | 20.1 | at least 0 |
| band step, smallest to largest (MHz) | 14.4 to 26.1 | 15.1 to 27.3 | 10.1 to 25.4 | |
| single-ended swing, smallest to largest (V) | 0.283 to 0.416 | 0.215 to 0.358 | 0.341 to 0.478 | 0.1 to 0.5 |
| start-up margin at code 31, -40 / 125 °C | 3.92 / 2.67 | 3.39 / 2.28 | 4.73 / 3.20 | at least 2 |
| tail current, code 0 to code 31 (mA) | 1.87 to 2.70 | 1.56 to 2.23 | 2.24 to 3.32 | |
| bands that do not divide by 32 | 0 | 0 | 0 | at most 0 |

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
| charge difference of 4 ns UP and DN pulses (%) | 0.68 | 0.94 | 0.80 | at most 2 |
| UP at start-up, vctrl at 0 V (% of nominal) | 80.9 | 87.0 | 81.3 | at least 80 |
| static phase error (ps) | -6.66 | -6.12 | -7.13 | -20 to 20 |
| reference spur (dBc) | -56.4 | -57.9 | -55.9 | at most -42 |
| PFD reset pulse (ps) | 216 | 299 | 152 | |

## Band control over temperature

The model bench ramps the die from -40 to 125 °C and back, 2 ms each way, with the band controller active, after a cold start at -40 °C. In the sign-off run no loss-of-lock flag was raised at any corner:

| Corner | Loss-of-lock flags | Band steps | Largest phase error (ps) |
|---|---|---|---|
| tt | 0 | 0 | 4.75 |
| ss | 0 | 0 | 6.53 |
| ff | 0 | 0 | 6.73 |

The window held the drift of each ramp at its first band, so no band step was needed. A band step lands vctrl at least 256 mV inside the window at every corner and temperature end (band_landing, vco bench). A trip of either window comparator gives exactly one band step of the sign that brings vctrl back (model_trip_above and model_trip_below).

## Monitor

The monitor's input stage gates both paths off when idle and in calibration drives both from the reference edge. Coarse cells add a difference of about four steps and the fine lines one step, and 16 self-precharged comparators read the result. The step is set by the fine cells' difference.

| Figure (monitor bench, sign-off run, schematic) | tt | ss | ff | Limit |
|---|---|---|---|---|
| step (ps) | 2.889 | 2.905 | 2.670 | 2 to 6 |
| untrimmed INL (steps) | 0.061 | 0.061 | 0.070 | |
| line reset after the falling edge (ns) | 2.19 | 3.04 | 1.55 | at most 5 |
| active power (µW) | 1009 | 893 | 1144 | |
| idle power (µW) | 0.55 | 0.73 | 0.68 | at most 10 |

The calibration sequencer (moncal) nulls each comparator, matches the coarse differences and the fine spans, reads each coarse residual on the fine pair ahead, and centres the zero reading. On the typical tables measured from the transistor monitor, it ends with every threshold within 0.103 step of ideal and the reading within 1.103 steps (logic bench, case cal_typical, model). The calibrated accuracy on transistors, the replay of the loop's edges and the monitor's mismatch rows are not measured yet.

## Power by block

All at tt from the sign-off run (schematic). The output and edge buffers and the window comparators are counted only in the whole loop's figure, and the logic's power is not estimated.

| Block | tt (mW) | Run |
|---|---|---|
| oscillator tail, code 0 to code 31 at -40 and 125 °C | 2.2 to 3.2 | vco bench, tank_current_ma at 1.2 V |
| divider, cmldiv2 to the feedback edge buffer | 1.04 | divider bench |
| charge pump with its op-amps | 1.76 | pump bench |
| bias | 0.08 | pump bench |
| PFD | 0.11 | pump bench |
| monitor, active / idle | 1.01 / 0.0006 | monitor bench |
| whole loop deck, monitor idle | 8.53 | loop bench, row power (at most 36) |

## Logic

The logic synthesises with Yosys onto sg13g2_stdcell into 7,567 cells and 103,300 µm² with no latch (`make rtl-check`, typical library). The logic bench passes its 16 cases and the reset test leaves no unknown output (sign-off run). It has not been placed and routed, so its timing and power are not given.

## Plots

tools/plots.py writes doc/plots/tuning.png from the vco bench's run folders (ss at 125 °C, tt and ff at -40 °C) and doc/plots/lock.png from the loop bench's run folder at tt. Both are from the sign-off run, on the schematic netlists.

## Not met or not yet characterised

The items below stand in signoff/pending with their reasons: the jitter budget, the monitor's accuracy and replay on transistors with their mismatch rows, the logic's place and route with its timing rows, the bank's layout, three of the four planted faults, and findings C2 to C6 of the review of the calibration change.
