# monitor model: comparator outputs differed between Icarus and Verilator

The model bench runs its temperature ramp in Verilator, and there the monitor's model stopped at time 0 with "no value for o1_ref". The reader split each line with `$sscanf(line, "%s %f %s", ...)`, which in Verilator 5 returns -1 when the third field is missing, so every line was skipped. The counts for short or garbled lines differ in other ways too ("k3_delay 1e" and "k3_delay -" read as numbers in Verilator and not in Icarus).

With the reader fixed alone, the comparator outputs were still wrong in Verilator. Each evaluation gave its 16 decisions with `q[k] <= #(delay) ...` in a loop, and Verilator holds the process for the whole of each intra-assignment delay, so the delays added up. In tests/cases/monitor_calibration.sv the calibration then ended after 63 cycles with a fail on k1 (element 45), where Icarus ends it after 579 cycles with every element found.

A third difference showed once the first two were gone. At the end of a calibration, cal (a decode of busy and the sequencer's phase in rtl/moncal.sv) pulses high for no time in Icarus, on the reference edge at which busy falls. The model took that pulse as a change of codes and made the whole evaluation unknown, and with fb behind the reference it also took the pulse as a signal edge. Verilator never shows such a pulse, so the two simulators gave different readings on that edge.

## Fix

- The reader splits each line at white space itself and checks the number's form before converting it. A line that is not exactly a name and a number, a repeated name, a missing name and a missing file all stop the run in both simulators.
- Every decision is queued with its due time in fs, in time order, and one process writes q at each due time. It sleeps with a plain delay when no new decision can come first, and otherwise also waits for the next evaluation.
- A change of the codes, cal or en counts only when it is still there at the end of its time step, and a pulse of no width on either input path is no edge. A code change still leaves the decisions that were pending at that moment unknown, as before.

The one remaining delay, the 500 ps window that an evaluation waits after its first edge, is a single delay in its own process and behaves alike in both. Verilator has no x, so the model's unknown bits read 0 there.

## Runs

- tests/test_monitor_model.py in Icarus 13 and Verilator 5. A known-answer top (tests/cases/monitor_edges.sv) covers eleven evaluations, including loads, a trim bit, an offset code, code moves before and during the decisions, a missing edge, calibration, en low and two evaluations that overlap. Both simulators give the same output changes, at the same fs, as the hand-computed ones. In one calibration by moncal (tests/cases/monitor_calibration.sv) busy falls at 5826.000 ns in both simulators, the codes found are the same, and every comparator output agrees at every change, the x of Icarus against 0 in Verilator.
- The same tests with the old model, with the old model reading "%s %f", and with the pulse filter, the net change, the spoiling of pending decisions, the reference load or the wake-up of the writing process each broken by hand. Every one of these fails.
- The logic bench in Icarus before and after the change. All 16 cases pass, and every case log is the same to the byte.
- The model bench at typical, with its cold start and ramp in Verilator. It runs to the end (coldstart_run_us 147.9, ramp_lol_flags 0, ramp_max_phase_error_ps 4.7), with the calibration's cal high from 112.185 to 117.895 us. The same cold start in Icarus, on the same parameter files, prints the same lines to the last digit apart from the first instant and the pulse on cal at 117.925 us, which Icarus alone shows.
