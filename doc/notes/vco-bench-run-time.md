# vco bench: run time

The vco bench reads the 32 bands in four transient runs, one for each group of eight codes that share band4 and band3 (0 to 7, 8 to 15, 16 to 23 and 24 to 31). Each run starts from its own operating point at the lowest code of its group with the 50 uA kick and then steps the code up by one at a time, while the whole divider keeps running on the tank. In each band the control voltage is held at the low, middle and high window threshold in turn, and the frequency and swing are read in a window of 3.1 periods of the slowest corner (slow_period, 0.91 to 1.12 ns) once each level has settled. A separate deck finds the window thresholds, the saturation of cmldiv2, the tank current at every code and the admittance sweeps at codes 0, 15 and 31. The gain run on the band nearest 3.2 GHz is unchanged and has a deck of its own. Its band and its 3.2 GHz control voltage are now found from the band runs by tuning.nearest_band.

| Event in a run | Wait before the low window |
|---|---|
| start from the kick (first band) | 6.5 ns |
| step up that switches in band0 | 3.0 ns |
| step up whose highest switched bit is band1 | 5.0 ns |
| step up whose highest switched bit is band2 | 9.0 ns |
| control step to the middle or high level | 0.6 ns |

Every band stays on the tank for at least 16.5 slow periods, so that a feedback edge of one direction or the other falls within it. The high level of code 0 is read for 2 ns, long enough for the frequency of divp and divn (div_toggle).

## Why the bench was slow

The earlier bench ran every band as a transient of its own from its operating point, with a `reset` before each. The divider restarted with each band, and the band ran until its third feedback edge from 6.5 ns had come, about 20 ns, so a run simulated 646 to 756 ns and took 702 to 866 CPU-s. The band runs now simulate 290 ns and the gain run 34 ns.

## Band steps in a running tank

A step of the code settles through the bank's unit plates, which charge through 12 kOhm of rppd, and the time grows with the units that the step switches in. Steps that switch band3 or band4 take tens of ns. Code 15 reached from code 16 at ss, 125 C was still about 4.5 MHz below its own start from the operating point after 25 ns. Those steps are therefore replaced by the start of the next run, which costs about 12 ns of transient and a deck of its own.

The runs step up although steps down settle sooner. After each step down the band read about 0.35 MHz higher than a fresh start gives, 2.7 MHz after seven steps at ff, -40 C, while a step up moved it by less than 0.1 MHz. The difference follows the gate of the tail mirror (xvco.tailg, filtered by 1 pF), which after seven steps down with 16 ns holds sat 0.4 mV below its diode and after seven steps up 0.45 mV above it. With the runs stepping down, the bands on either side of a run boundary were read in different states, and step_min_mhz at ff, -40 C fell from 9.6 to 6.9 MHz.

## Liveness and divide count

The first band of each run must still start from the kick (tuning.oscillates, as before), so the start from the small kick is shown at codes 0, 8, 16 and 24. Every later band starts from the swing of the band before, so a band that cannot sustain oscillation shows as a decay. Every whole cycle from its low window to the end of its time on the tank, 3.9 ns or more, must swing at least 0.8 of the first cycle and 0.8 of what the run's kick left (tuning.sustains). A tank with a Q of 10 falls below that in 0.24 ns with no gain and in 2.4 ns when its pair makes up 90% of the loss. Every live band held each cycle within 0.1% of the first at every corner and temperature end. With the tail's reference current drawn away from 33 ns in a run of codes 24 to 31 at ss, 125 C, code 27 fell from 428 to 294 mV within its span, and it and every later code were marked dead. The start-up margin of at least 2 at codes 0, 15 and 31 is still judged from the admittance sweeps.

A band divides correctly when every feedback period, of either edge direction, that overlaps its time on the tank holds exactly 32 tank cycles, counting from 6.5 ns into the run (tuning.overlapping_counts). A band with no such period fails.

## Results against the earlier bench

The sign-off configuration was run at each corner and temperature end (`signoff sim signoff/diavern.toml vco --corner tt,ss,ff`) and compared with the earlier bench's runs of the same schematic. Every row is met at every corner and temperature end.

| Corner | CPU-s before | CPU-s now | Largest band frequency difference | swing_min_v | step_min_mhz | landing_margin_mv |
|---|---|---|---|---|---|---|
| tt, -40 C | 740 | 287 | 1.06 MHz | 0.3683 (-2.0 mV) | 14.36 (-0.03) | 283.5 (-4.0) |
| tt, 125 C | not printed | 277 | 0.36 MHz | 0.2828 (-0.3 mV) | 15.08 (+0.01) | 298.4 (-3.0) |
| ss, -40 C | 820 | 274 | 1.38 MHz | 0.2835 (-3.7 mV) | 15.18 (-0.07) | 256.5 (-3.8) |
| ss, 125 C | 866 | 261 | 0.42 MHz | 0.2145 (-1.6 mV) | 15.14 (-0.08) | 267.6 (-2.1) |
| ff, -40 C | 781 | 277 | 0.85 MHz | 0.4350 (+0.1 mV) | 10.06 (+0.47) | 296.8 (-6.0) |
| ff, 125 C | 736 | 264 | 0.66 MHz | 0.3411 (0.0 mV) | 12.81 (-0.21) | 297.1 (-2.3) |

The earlier run at tt, 125 C stopped in its measurement and printed no time. fmin_ghz and fmax_ghz moved by at most 0.42 MHz, the gains by at most 0.8 MHz/V (kvco_high_half_mhz_per_v by 1.7 MHz/V at ff, -40 C), step_share_max by at most +0.007, and the start-up margin, tank currents, thresholds, saturation count, divide count and duty cycle not at all. At the crossings ff, 125 C, 1.14 V and ff with wcs passives the bands moved by at most 0.53 and 0.62 MHz. The CPU time depends on the load of the machine: a gain run of the same length took 26 to 39 CPU-s during these runs, and the two crossings took 337 and 339 CPU-s.

The remaining differences have three causes:

- The low level of a band is read 3 to 9 ns after its step, while the frequency still moves by a few tenths of a MHz. The bands after band2 switches in (codes 4, 12, 20 and 28) read up to 1.06 MHz high at tt, -40 C and 1.38 MHz high at ss, -40 C, where their swing was also still 10 mV short of settled, which gives the lower swing_min_v.
- The middle and high levels are read from 0.6 to 1.7 ns after their control step, where the earlier bench read from 1 to 3 ns. At ff, -40 C the frequency still rises by about 1 MHz over the first 2 ns after a step of vctrl, so the high level reads up to 0.85 MHz low there. The narrower tuning of each band gives the larger step_share_max and the smaller landing margins.
- Neither bench reads the settled oscillator. A band held for 120 ns from its operating point (code 15 at ff, -40 C) rose by 1.5 MHz, with the bias loop (vr_gate) and the lower varactor group's bias (xbank.vlp) still moving.

Runs: continuous sweeps stepping down from code 31 to 0 (tt, -40 C and ss, 125 C, 6 to 25 ns a band), step-up sweeps of codes 16 to 23 with long holds (tt, -40 C, ss, 125 C and ff, -40 C), single bands held 120 to 150 ns from the operating point (code 15 at tt, -40 C, ss, 125 C and ff, -40 C), codes 8 to 15 stepping down and 0 to 7 stepping up with 16 ns holds (ff, -40 C), the bench with its runs stepping down, alternating and stepping up (tt and ff, -40 C), the sign-off configuration at tt, ss and ff at both temperature ends with the runs stepping down and then up, the crossings ff, 125 C, 1.14 V and ff with wcs passives, the run of codes 24 to 31 with the tail's reference current drawn away (ss, 125 C), and the unit tests of tuning.sustains, tuning.kick_swing and tuning.overlapping_counts.
