# vco bench: idle loads and long windows in the band runs

The six vco runs of the clean-clone sign-off took 43.3 minutes by their files' times and 364 to 399 CPU-s each, against a share of about 22 minutes in the 180 CPU-minute budget. About 88% of a transient goes into loading the devices, at 7 to 9 us per PSP instance and Newton iteration whether the device switches or sits idle, and the band runs take 3.2 iterations per 6.25 ps step. The cost of a run is therefore its MOSFET count times its simulated time.

## Where the time went

At tt, -40 C the operating point and the static deck took 11 CPU-s, the four band runs 326 CPU-s for 290 ns and the gain run 35 CPU-s for 34 ns. Every deck held 230 MOSFETs:

| Block | MOSFETs | Needed in the band runs for |
|---|---|---|
| bank, vco, bias with its V/R amplifier and output diodes | 74 | the tank |
| outbuf | 15 | the tank's load (its coupling capacitors) |
| divider (cmldiv2 15, cml2cmos 10, four tspc2 52) | 77 | the tank's load and the divide count |
| edgebuf | 8 | the divider's load |
| pfd, held in reset, and moninbuf, idle | 56 | nothing but the edge buffer's load |

Ten nanoseconds of the run of codes 24 to 31 took 10.1 to 13.9 CPU-s as it was, 7.5 to 10.6 CPU-s without the PFD and the monitor input stage, and 3.7 to 3.9 CPU-s without them, the divider and the edge buffer. The spread comes from the load of the machine, which other runs kept at 5 to 9 on its 8 cores.

## Changes

| Deck | Change |
|---|---|
| operating point, static deck, band runs | The PFD and the monitor input stage are replaced by a cap_cmim of 3.1 um square on fb_pfd (14.9 fF). Their fb inputs took 18.2 fC over a whole edge at tt (15.2 fF), with the PFD in reset and the monitor idle. The divider and the edge buffer are whole, and the divide count is still taken at fb_pfd. 174 MOSFETs. |
| gain run | The divider stops after its second tspc2 stage (divider_front, cut from spice/divider.spice itself), so cmldiv2, cml2cmos and the first tspc2 see their own loads. The nodes that the cut drops are left out of its .nodeset lines. 140 MOSFETs. |
| band runs | Each of a band's three windows is 2.1 periods of the slowest corner instead of 3.1, and its frequency is read over the one or two whole cycles that it holds (tuning.frequency with cycles=1). The first band of a run must hold its oscillation from its first window to its end, every cycle at least 0.8 of what the kick left. The band runs simulate 262 ns instead of 290. |

With the idle loads replaced and the gain run on the divider's front, every figure of the bench stayed within 0.03% of the clean-clone run at every corner and temperature end (vctrl_cap_ff within 0.02 fF), before the windows were shortened.

## What was left as it was

- The start from the 50 uA kick takes 6.5 ns of each band run (9% of the band runs). An .ic on the tank nodes would be no small start, because the coil ties outp and outn to ct through 1.68 ohm at DC, so 50 mV on each side sets 30 mA in each half. The swing grows by e every 0.54 ns at tt, -40 C, so a larger current kick saves only about 1.2 ns a run for each factor of ten. Every run keeps its start from rest.
- The waits after a band step (3, 5 and 9 ns) set the low level's reading. At tt, -40 C the frequency still falls by 0.4 MHz/ns 3 ns after a band0 step, so a shorter wait moves landing_margin_mv by more than 2 mV.
- The first two whole cycles after a control step read 1.9 and 0.2 MHz low at ss, 125 C (code 25), and the wait of 0.6 ns leaves both out.
- The divider and the output buffer run in every band run, because both load the tank and the divide count must be made on the whole divider at every band (review finding F1).
- vntol=1e-5 with abstol=1e-10, and reltol=2e-3, each saved under 3% of the iterations.

## Results

The sign-off configuration was run at every corner and temperature end (`signoff sim signoff/diavern.toml vco --corner C --at temp=T`), one run at a time on a machine that other runs kept at a load of 5 to 9. Before is the clean-clone sign-off run of the same cells, where every bench ran at once. The figures of that run were reproduced to every printed digit by the bench before the change at tt, -40 C (370 CPU-s, load 1 to 5).

| Corner | CPU-s before | CPU-s after | landing_margin_mv | overlap_min_mhz | kvco_high_half_mhz_per_v | swing_min_v |
|---|---|---|---|---|---|---|
| tt, -40 C | 381 | 175 | 298.681, 299.426 | 22.8109, 22.7047 | 75.6735, 75.286 | 0.367812, 0.367152 |
| tt, 125 C | 370 | 168 | 278.946, 278.251 | 22.7653, 22.6691 | 79.9184, 80.0122 | 0.280174, 0.280073 |
| ss, -40 C | 378 | 239 | 235.534, 235.514 | 25.9834, 26.001 | 83.1045, 83.1038 | 0.276653, 0.275264 |
| ss, 125 C | 364 | 204 | 244.729, 244.218 | 24.3074, 24.2662 | 93.8182, 93.9815 | 0.210042, 0.209307 |
| ff, -40 C | 399 | 222 | 317.066, 315.227 | 20.3966, 20.2953 | 69.1575, 68.5721 | 0.428137, 0.427446 |
| ff, 125 C | 375 | 225 | 311.081, 310.658 | 19.7953, 19.7699 | 67.4639, 67.0838 | 0.333223, 0.332297 |

By the file times that the sign-off counts (tools/cpu_minutes.py) the six runs took 20.6 minutes against 43.3. Because the load of the machine moves a run's CPU time by a third, the bench before and after the change was also run one right after the other from the same header and netlist: 349 and 234 CPU-s at tt, -40 C, 383 and 255 CPU-s at ss, 125 C. That ratio of 0.67 is what the device count and simulated time predict (0.68). Applied to the sign-off run it gives 29 minutes, so the bench meets its share of about 22 minutes only where the machine is no more loaded than it was here.

Every band's frequency moved by at most 0.49 MHz (ff, -40 C, code 6 at the high level), fmin_ghz and fmax_ghz by at most 0.13 MHz, step_min_mhz by at most 0.19 MHz, the gains by at most 0.13% except the half-window slopes above (at most 0.85%), outbuf_duty_pct by at most 0.002%, and the start-up margin, tank currents, window thresholds, saturation count and toggle not at all. Every band still divides by 32 in every feedback period that overlaps it, although the shorter bands now overlap fewer periods.

Every row is still met at every corner, and every figure is within its tolerance: 1 MHz for a frequency, 2 mV for landing_margin_mv, 5 mV for a swing, 1% for a gain, 0.2% for the duty cycle, and no change of a count.

## Crossings

The bench as changed was run by hand from the sign-off's netlist at three crossings (ss, -40 C, 1.14 V is the ss corner at -40 C above). At ss, 125 C, 1.14 V with bcs passives it read fmin_ghz 2.983, fmax_ghz 3.534, overlap_min_mhz 29.48, landing_margin_mv 301.8 and kvco_lo, mid and hi 77.91, 102.19 and 75.83 MHz/V, the crossing run's 2.983, 3.534, 29.5, 302 and 77.9, 102.2 and 75.9. At ff, 125 C, 1.14 V it read fmin_ghz 2.920, fmax_ghz 3.445, overlap_min_mhz 22.73, landing_margin_mv 290.1, swing_min_v 0.3006 and kvco_lo, mid and hi 73.68, 80.12 and 81.20 MHz/V, within 0.1 MHz and 1 mV of the crossing run before the change (22.8 MHz and 291 mV). At ff, -40 C, 1.26 V with wcs passives, where the bench before the change stopped on a window of 2.99 periods (crossing-vco-window-ff-wcs.md), it now reads every band: fmin_ghz 2.770, fmax_ghz 3.331, overlap_min_mhz 16.80, landing_margin_mv 254.8, start-up margin 3.70, no miscount, and every row met.

A window now holds 2.06 to 2.10 periods of its band at the sign-off corners and 2.02 at that crossing (code 5, low level), where the band runs 3.6% below the frequency of slow_period. A band more than 4.8% below it leaves one rising crossing in a window and stops the bench. slow_period must then come down, which lengthens the band runs by under 1% for each 100 MHz.

Runs: 10 ns trials of the band deck at tt, -40 C without the PFD and monitor, without the divider and without the output buffer, and with solver options; the gain run with the divider cut after its first and second tspc2 stages; the bench with the idle loads replaced alone at every corner and temperature end; the bench with the shorter windows at ss, 125 C, tt, -40 C and ff, -40 C and then at every corner and temperature end; the bench as changed by hand at ss, 125 C, 1.14 V with bcs passives, at ff, 125 C, 1.14 V and at ff, -40 C, 1.26 V with wcs passives; the unit tests in tests/test_vco_bench.py and tests/test_tuning.py.
