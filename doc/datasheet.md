# DIAVERN datasheet (first cut)

DIAVERN multiplies a 100 MHz reference to 3.2 GHz with a charge-pump PLL built around an LC oscillator in IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, -40 to 125 °C). A 5-bit capacitor bank sets the band, and the loop holds the control voltage inside a window that tracks the supply. A hierarchical Vernier monitor beside the loop compares the reference and feedback edges at the PFD inputs and reports their difference as a 16-bit thermometer code.

This draft describes the first cut, in which every analog block is a transistor schematic. The logic, the real-number models, the jitter budget, the monitor's calibration and the bank's layout are not built, so start-up, band control, lock detection and the calibrated monitor readings are described here as planned (doc/logic.md) and are not yet characterised. Every figure below comes from ngspice on the schematic netlists with estimated wire loads; none comes from an extracted layout or from a model.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref_in | in | 100 MHz reference |
| clk_out | out | 3.2 GHz CMOS clock, for a 100 fF load |
| band4 to band0 | in | bank code (band4 is the most significant bit) |
| pfd_rst | in | holds the PFD in reset while high |
| pre_en, pre_enb | in | preset of vctrl to vpre (0.5·vdd) while pre_en is high |
| bias_en | in | bias enable |
| above, below | out | window comparators: vctrl above 0.75·vdd, below 0.25·vdd |
| ref_pfd, fb_pfd | out | reference and feedback edges at the PFD inputs, for the monitor and the logic |
| vctrl | inout | control voltage, for test |
| mon_cal, mon_en | in | monitor: calibration (both paths from the reference edge) and enable |
| q1 to q16 | out | monitor comparator outputs, to be captured on the falling reference edge |
| vdd, vss | supply | 1.14 to 1.26 V |

The monitor's select, trim and offset code inputs (the c, f, o and k groups of spice/diavern.spice) are to be driven by the calibration sequencer.

## Normal operation

With bias_en high, the logic holds pfd_rst and pre_en high, so vctrl sits at vpre while the band is chosen. Releasing both together starts the loop from the preset with whatever phase error the reference and feedback then have. The loop settles in about 260 ns from a 200 ps reference lead at tt and ss and in about 70 ns at ff (loop bench in the sign-off run, schematic). doc/plots/lock.png shows vctrl and the phase error of the typical run. The band controller is to step the bank by one code whenever vctrl leaves the window, which the bank's step size allows at every corner and temperature end (band_landing).

## Loop parameters

The filter was sized from figures measured on the transistor blocks at tt, not from the plan's assumed values, and the measured values moved it. The measured column below is from the sign-off run named in the README, on the schematic netlists.

| Quantity | Plan | Measured at tt | Source |
|---|---|---|---|
| Oscillator gain at the lock point | 100 MHz/V | 89.5 MHz/V (band 12, vctrl 0.50 V) | loop bench gain deck |
| Pump current | 500 µA | 496 µA | loop bench pump deck |
| Capacitance on vctrl besides the filter | 0.35 to 0.4 pF | 0.55 pF | loop bench gain and filter decks |
| Filter resistor R | 17.2 kΩ | 19.5 kΩ drawn (rppd) | sized from the three lines above |
| C1 | 8.9 pF | 8.0 pF drawn (cap_cmim) | sized for C1/C2 = 14 |
| C2 drawn | about 0.25 pF | none, the node's own 0.55 pF serves | |
| Crossover | 4.0 MHz | 3.99 MHz | loop bench, from the measured parts |
| Phase margin with the PFD's sampling lag | 54° | 54.2° | loop bench |
| Oscillator tail current | about 4 mA | 2.04 to 2.07 mA (-40 and 125 °C) | vco bench, tank_current_ma |
| PFD reset pulse | 150 to 250 ps | 216 ps (299 ps at ss, 154 ps at ff) | pump bench, pfd_reset_ps |

The control node carries more capacitance than planned, mainly the input pairs of the pump's two op-amps besides the varactor gates, so no C2 is drawn (doc/notes/filter-control-node.md). The tail current was set by the 0.5 V limit on the tank's single-ended swing rather than by start-up (doc/notes/vco-swing-limit-sets-tail.md). The PFD's reset pulse at ss is longer than the planned window; it sets no row, and the static phase error at ss stays within its limit.

The loop bench gave, in the sign-off run named in the README (schematic netlists):

| Corner | Kvco (MHz/V) | Icp (µA) | Node (fF) | fc (MHz) | Margin | Lock time | Power |
|---|---|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 89.5 | 496 | 552 | 3.99 | 54.2° | 258 ns | 7.25 mW |
| ss, 125 °C, 1.14 V | 97.8 | 415 | 540 | 4.04 | 55.3° | 260 ns | 5.74 mW |
| ff, -40 °C, 1.26 V | 96.3 | 632 | 518 | 4.87 | 52.0° | 67 ns | 9.12 mW |

Power is the whole supply current of the loop deck with the monitor's input stage idle, averaged over the locked cycles. The sign-off figures for every row are in the README's table of results.

## Oscillator and bank

The oscillator is a cross-coupled NMOS pair with an NMOS tail fed from the V/R branch, on a 2 nH differential coil modelled as a pi network (Q 12 at -40 °C falling to 10 at 125 °C). The bank has 31 steps of about 20 MHz: binary cap_cmim units for the three low bits, and groups of eight units for the two top bits (one for band3, two switched together for band4). PMOS varactors in two groups give a gain of 60 to 150 MHz/V over the whole window at every corner and temperature end (kvco_window rows); the lower group is AC-coupled and biased one replica Vgs above ground so that the gain holds up at the bottom of the window (doc/notes/bank-varactor-bias.md). doc/plots/tuning.png shows the tuning curves.

The divider's CML stage and the output buffer are AC-coupled from the tank and biased at vcm (0.65·vdd), which keeps every cmldiv2 device saturated with the tank running (divider_saturation).

## Charge pump

The pump steers its currents, and a replica branch with an op-amp sets UP equal to DN at the present vctrl. UP is split into a fixed part of 0.69 of DN and a trimmed part, so that the replica loop can never pull UP below about 80% of its nominal current. With vctrl held at 0 V and the reference leading, UP delivers 81.6% of the pump current at tt, 87.1% at ss and 81.6% at ff (pump bench, startup_up_pct), which rules out the latch-up at start-up that a fully trimmed UP would allow (doc/notes/pump-fixed-part-at-window-bottom.md). Without mismatch, UP and DN differ by at most 0.83% over the window at every corner. Under the 16 fixed-seed mismatch samples of a sign-off run at tt the difference reached 3.06%, while the static phase error of the same samples stayed between -14.9 and 5.7 ps.

## Monitor

The monitor's input stage gates both paths off when idle, and in calibration drives both from the reference edge through a mux with a matched dummy. Its coarse cells add a 4-step delay difference and its fine lines a 1-step difference, and 16 self-precharged comparators read the result. The step is set by the fine cells' difference (monitor_step). The trims and comparator offset codes are set by the calibration sequencer, which is not built, so only the untrimmed INL and the thresholds are reported now. In the sign-off run the untrimmed INL was 0.058, 0.074 and 0.044 steps and the active power 1.05, 0.92 and 1.21 mW at tt, ss and ff (schematic, nominal devices). The reference and feedback edges of the typical transistor loop run are kept in tests/cases/loop_edges_tt.csv for the monitor's replay once it is calibrated.

## Plots

The plots in doc/plots are written by tools/plots.py: tuning.png from the vco bench's run folders of a sign-off run (ss at 125 °C, tt and ff at -40 °C), and lock.png from the loop bench run that `make loop-edges` makes at tt. Both are from the schematic netlists.

## Not yet characterised

Jitter (no budget yet), the temperature ramp (no model), the monitor's accuracy after trim and on the replayed edges, the logic's bench, reset test and timing, and the bank's layout stand in signoff/pending with their reasons.
