# CPU time of the loop, pump and vco benches

The clean-clone sign-off run spent 116 CPU-minutes in the loop, vco, pump and model benches. Almost all of it is transient analysis at the 6.25 ps step that the oscillator needs, and ngspice spends 85 to 90% of that time loading the PSP devices. Every deck takes about 3.2 Newton iterations a time point (reltol 2e-3 saves 3%), and `bypass` changes nothing with OSDI devices. The simulated time and the number of devices therefore set most of a run, and only the work around the transients could be cut.

## Where the time went

| Bench at tt | Part | CPU-s |
|---|---|---|
| loop | transistor loop, 540 ns | 740 |
| loop | prerun, 34 ns, with its own operating point | 54 |
| loop | search deck, 120 ns at a 10 ps step | 27 |
| loop | oscillator session, 33 runs | 98 |
| pump | four tank runs, each from an operating point found from scratch | 80 |
| vco | four band runs and the gain run, 324 ns | 325 |
| model | oscillator session, 43 runs | 150 |
| model | Verilator build of the system model | 40 |

An operating point of the whole loop found from scratch fails direct Newton and dynamic gmin stepping and converges by true gmin stepping in about 3,600 iterations (8 to 10 s). The blocks of the pump bench took about 600 iterations (0.7 s) at each of its 30 transients. Parsing a deck costs about 1 s and a `reset` about 0.5 s. The Verilator build was tried with its runtime library at -O0 and at -O2. The first left the build at 39 s and tripled the 30 s ramp, and the second added 5 s to the build and nothing to the ramp's speed, so the flags stay.

## Changes

| Bench | Change |
|---|---|
| loop | One operating-point deck of the loop gives .nodeset lines to the prerun and the loop run, which start from the same point. |
| loop | The prerun pauses 2 ns after the release, waits for fb to be low and ends once fb has risen, instead of running on to 34 ns. |
| loop | The search deck runs at a 20 ps step, as the pump bench does. |
| loop | The window comparators and the pump are measured at the corner's temperature alone, as the oscillator already was, because the loop bench runs its models at that temperature only. |
| loop, vco | The loop decks and the vco band and gain runs factor with KLU (pll.OPTIONS). |
| pump | One operating point before the release gives .nodeset lines to every transient, and one operating point of the loop at the first band gives them to the tank runs. |

A nodeset only changes where Newton starts, so the operating point moves by the solver's tolerance. The divider's latches are bistable, and every run that shares a nodeset starts in the state that it holds. The stop and resume in the prerun move its feedback edges by about 10 fs.

KLU is left out of the oscillator session, and at first of the pump's tank deck, because there a transient after `reset` stops with "doAnalyses: out of memory". It is also left out of the loop's operating-point deck, where with KLU gmin and source stepping both failed at ss, -40 C and 1.14 V, while the default solver converged by source stepping. On the pump's small decks KLU gains nothing, and on the vco band runs it gains 2%.

## Results

Runs marked paired were made at the same time with the same netlist, so that the machine's load acts on both alike. Every other run was compared with the clean-clone sign-off run, whose figures the benches before the change reproduce exactly at tt. Figures not listed moved in no printed digit.

| Bench, corner | CPU-s before | CPU-s after | Figures that moved (before, after) | Tolerance |
|---|---|---|---|---|
| loop, tt, paired | 960 | 908 | search_vctrl_dev_mv 0.0280, 0.0237 | 0.01 mV |
| | | | initial_error_ps 199.963, 199.973 | 0.1 ps |
| | | | final_error_ps 3.5107, 3.5105 | 0.5 ps |
| | | | step_error_pct 16.9388, 16.9377 | 0.1 |
| loop, ss | | 875 | search_vctrl_dev_mv 0.0367, 0.0343 | 0.01 mV |
| loop, ff | | 981 | search_vctrl_dev_mv 0.0301, 0.0289 | 0.01 mV |
| | | | initial_error_ps 200.074, 200.094 | 0.1 ps |
| loop, ss at -40 C and 1.14 V, paired | 982 | 885 | search_vctrl_dev_mv 0.0261, 0.0241 | 0.01 mV |
| | | | initial_error_ps 199.860, 199.871 | 0.1 ps |
| pump, tt | 234 | 171 | charge_mismatch_pct 0.6781, 0.678 | 0.01 |
| pump, ss | | 203 | charge_mismatch_pct 0.9424, 0.9392 | 0.01 |
| pump, ff | | 219 | charge_mismatch_pct 0.7991, 0.7995 | 0.01 |
| | | | ref_spur_dbc -55.91, -55.92 | 0.1 dB |
| pump, tt sample 1 | 42 | 36 | none | 0.1 ps |
| pump, tt sample 7 | 33 | 33 | none | 0.1 ps |
| vco, tt at -40 C, paired | 375 | 369 | none | |
| vco, ss at 125 C | | 335 | none | |
| model fit, tt, paired | 210 | 212 | none, every fitted parameter equal | |

The loop runs at tt, ss and ff found the loop's operating point with KLU, and the run at ss, -40 C and 1.14 V without it. The bench as it now stands ran again at tt and printed the figures of the paired run, in 744 CPU-s on a machine with less load. Elsewhere only the sixth digit of vctrl_locked_v, vctrl_release_v, fc_mhz, step_error_pct and pfd_power_mw moved. The tolerances are small against the limits' margins: 10 mV for search_hold against 0.04 mV, 20% for model_agreement against 17.1%, 2% for pump_charge against 0.94%, -42 dBc for ref_spur against -55.9 dBc, and 20 ps for static_phase_error against -18.65 ps at sample 1. The search deck's figure is the peak of spikes of tens of microvolts, and it read 0.0280, 0.0237 and 0.0253 mV at steps of 10, 20 and 40 ps.

The loop bench gains 5 to 10% a run and the vco bench 2%. The pump bench gains about 27% a corner, and a few percent a sample, where each transient's operating point took 0.7 s of 7 to 9 s. Scaled to the sign-off run, the four benches come to about 110 CPU-minutes instead of 116 (loop 45, vco 33, pump 15, model 18). The rest is the transient analysis itself, which only a shorter simulated time or a coarser step than 6.25 ps could cut.

Later changes are in pump-tank-decks-klu.md (one tank deck a code, with KLU), vco-bench-idle-loads.md and monitor-bench-run-time.md.
