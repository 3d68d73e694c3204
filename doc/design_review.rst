Design review
=============

The plan was reviewed before any circuit was designed. The review worked concrete cases through it
without simulation (headroom, range, stability and start-up at the worst corner, the logic's
sequences and the CPU time of the longest run) and reported only faults that it could show. A second reading of the
plan and the specification, also without simulation, added five cases (R1 to R5 below). Each row gives
the failing case, its severity, the fix taken into the plan, and the bench figure or run that covers
it. High means the IP would miss a binding row or not work. Rows whose covering part is not built
yet stand in ``signoff/pending`` until it is. Every figure named here comes from the sign-off run
named in the README, on the schematic netlists (the bank on its extraction) or the models as the
figure's bench says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 32-cycle count window differs by two counts only when the oscillator is more than 100 MHz
       off, so a loop pinned at a rail 30 MHz short slips a cycle every microsecond unseen, and the
       ramp row reads no flag whatever the band controller does.
     - high
     - lockdet keeps the running difference of reference and feedback counts since release; the
       feedback count crosses on the falling reference edge.
     - Logic bench cases ``frozen_band`` (band controller frozen, the loop pinned 16 and 30 MHz
       short, each flagged within 100 us, then the ramp) and ``lock_dither`` (30 ps of reference
       jitter, lock held).
   * - 2
     - The far comparators sit behind about 17 cells, whose summed path mismatch (1.3 to 1.8 steps
       sigma) exceeds the 3-bit comparator code on most samples.
     - high
     - Stage-by-stage nulling from the input: each comparator by its own code, then by the trim of
       the cell just ahead of it on its path.
     - The sequencer nulls by the trims ahead first and by the comparator's code only where they
       run out (doc/notes/moncal-code-first-accumulates.md); ``case_cal_typical`` on the model.
       On transistors, ``monitor.code_share_trim`` and ``monitor.code_share_offset`` (largest code
       of each kind as a share of its range) at every corner and sample. Open: measured in place,
       a cell's path mismatch is 0.7 to 0.9 step, twice the plan's figure, and in sample 1 the null
       of k3 needs 5.4 steps against the 3.5 that its knobs hold, so moncal flags a failure there
       (doc/notes/monitor-cell-mismatch-beyond-trim.md; pending
       ``diavern:spec:monitor_accuracy_mismatch``).
   * - 3
     - With one edge on both inputs every selected load pushes the same way, so no comparator sees
       a fine line against its coarse cell and span matching runs out of trim on every part.
     - high
     - A cell's switched load can sit on either path (off, +d, -d); coarse differences are matched
       with the earlier cell reversed, fine spans against the coarse cell ahead, set reversed.
     - Logic bench cases ``cal_line_loads`` (one fine line's loads 25% large, span within 0.2
       step) and ``cal_stuck`` (failure flag naming the comparator), on the model. On a copy of the
       transistor monitor with line 2's loads drawn 25% large, ``monitor_cases.loads_span_steps``
       and ``monitor_cases.loads_half_span_steps`` (rows monitor_case_line_loads and
       monitor_case_line_loads_half, 0.2 step) at tt.
   * - 4
     - The monitor's error budget did not close: quantisation takes 1 step of the 1.5, and code
       residuals and uncalibrated differences take the rest.
     - high
     - Error budget of 1.00 + 0.10 + 0.15 + 0.10 + 0.10 steps; coarse comparator codes, fine cell
       trims of 0.2 step.
     - ``case_cal_typical`` (worst threshold 0.064 step, reading within 1.064 steps on the typical
       tables, model). On transistors, ``monitor.span_error_steps`` (rows monitor_accuracy and
       monitor_accuracy_mismatch) and ``monitor.replay_error_steps`` (monitor_replay and its
       mismatch row) at every corner and under 8 samples, after moncal has run against the tables
       measured in place and its codes are loaded. The accuracy rows are not yet met and stand in
       ``signoff/pending``.
   * - 5
     - ref and fb reach the PFD and the monitor with different edge rates and loads; 10 ps of edge
       mismatch moves every reading by 1.4 steps and the static phase error by as much.
     - high
     - Identical edge buffers regenerate ref and fb at the block boundary; every user takes a
       branch after them; the calibration mux sits ahead of the fb buffer with a dummy on ref.
     - Pump and monitor benches drive ref from a 50 ohm source with a 150 ps edge and take fb from
       a TSPC stage, at every corner; ``monitor.path_reading_error_steps`` (0 and +-10 steps with
       the calibrated codes). The divider's slow edge still left the feedback edge slower after a
       two-inverter buffer, which moved every calibrated reading by about one step; edgebuf now
       has four tapered inverters (doc/notes/edgebuf-slow-divider-edge.md).
   * - 6
     - The coil's centre tap holds the tank at vdd, so a DC-coupled CML divider's clock pair would
       need negative drain-source voltage and would not toggle.
     - high
     - cmldiv2 and outbuf are AC-coupled through cap_cmim and biased at vcm (0.65 vdd) through
       rppd.
     - ``vco.cmldiv2_unsaturated`` (.op) and ``vco.div_toggle`` at the highest band, at every corner
       and both temperature ends.
   * - 7
     - With 2.95 to 3.45 GHz of tuning at typical, cap_cmim at +10% and slow junctions at 125 C
       put the top band at the 3.28 GHz row, and fast parts put the bottom 10 MHz inside 3.12 GHz.
     - high
     - Tuning widened to about 2.90 to 3.52 GHz at typical with a 20 MHz LSB, wiring counted.
     - ``vco.fmin_ghz`` and ``vco.fmax_ghz`` at every corner and both temperature ends, with the
       drawn bank's extraction (signoff/bank.toml, capacitance only) in place of its schematic.
   * - 8
     - A step of 1.5 LSB against a window of 26 MHz of tuning carries vctrl across the whole window,
       and the controller then hunts every hold-off.
     - medium
     - Thermometer groups for the two top bits, window widened to 0.25 to 0.75 vdd, Kvco near
       100 MHz/V, landing rule at every corner, reversal refused within four hold-offs.
     - ``vco.step_share_max`` at every corner and temperature end; ``model.trip_above_steps`` and
       ``model.trip_below_steps`` (rows model_trip_above and model_trip_below, one step in ten
       hold-offs) at every corner; logic bench cases ``tracking`` and ``bandctl``.
   * - 9
     - A binary search can end one band from the target, so vctrl settles about 0.27 V from vpre
       and, at ss, past the pump's matched range, where an edge-triggered controller never acts.
     - medium
     - A rounding trial of code and code+1 ends the search; bandctl acts on comparator levels
       sampled after each hold-off, including at enable.
     - Logic bench case ``tracking`` (comparator asserted at enable) and
       ``model.release_window_margin_mv`` (row model_release_landing) at every corner.
   * - 10
     - With PFD and pump running during the search, about 200 uA of pump current overrides the
       preset gate, and the counted band is off by up to two codes.
     - medium
     - The PFD takes a reset held by start-up through preset and search, released with pre_en.
     - ``loop.search_vctrl_dev_mv`` (transistor deck, PFD in reset with the preset on for ten
       reference cycles); ``model.search_vctrl_dev_mv`` through every search trial and
       ``model.search_code_error`` against the sweep's nearest code (rows model_search_hold and
       model_search_code), at every corner.
   * - 11
     - Icp*R followed the beta multiplier (x0.6 to x1.8 over corners) and the varactor gates on
       vctrl were undercounted, so the margin fell to 25 to 31 degrees at ss.
     - medium
     - Icp and the oscillator tail come from a V/R branch (a fraction of vdd across rppd); C2
       counts the control node's own capacitance; the sampling lag counts in the margin.
     - ``pump.icp_up_ua`` and ``pump.icp_dn_ua`` at every corner; ``loop.fc_mhz`` and
       ``loop.margin_deg`` from the measured oscillator gain, pump current and node capacitance.
   * - 12
     - Cell delay at ff is about 0.70 of typical, so a 3.0 ps step at typical falls to about 2 ps at
       ff, on the 2 ps floor.
     - medium
     - Step set near 3.3 ps at typical with gate-capacitance loads; the 3 ps stretch row is then
       expected to be missed.
     - ``monitor.step_ps`` at every corner.
   * - 13
     - The monitor in the loop deck makes it about 1,600 MOSFETs (over 100 minutes a corner), and
       full transistor sweeps of the calibrated monitor take hours.
     - high
     - The loop deck carries only the monitor's input stage; the monitor bench measures arrival
       times and offsets in short transients; every bench sets its minutes.
     - ``loop.wall_s`` at every corner; the wall time of the whole sign-off run in CI. The monitor
       bench measures everything on the whole transistor monitor in one ngspice session, about 5 to
       6.5 CPU-minutes a corner run, and the whole sign-off run took 168.6 CPU-minutes against the
       180 of F8, printed by CI.
   * - R1
     - Slow corner, start-up with the reference leading: the first DN pulse takes vctrl to ground;
       if the replica then sets UP equal to a DN with no headroom, a few mV of op-amp offset make
       UP zero and lock never comes.
     - high
     - The replica loop's correction is limited so that UP stays above about 80% of its nominal
       current.
     - ``pump.startup_up_pct`` (row pump_start) at every corner (vctrl held at 0 V, reference
       leading).
   * - R2
     - The monitor is calibrated once, cold, and the die then warms to 125 C; a comparator offset
       nulled cold that drifts by 10% moves its threshold by 0.15 step and the reading error past
       1.5 steps, while per-corner benches still pass.
     - high
     - Calibration repeats periodically in run, with readings marked invalid meanwhile.
     - Logic bench case ``cal_repeat`` (readings invalid while busy, the same codes after).
       ``monitor_drift.span_error_steps`` (row monitor_drift, 1.5 steps): the codes found at
       -40 C judged at 125 C, at each corner's process and supply, on transistors.
   * - R3
     - A single cycle slip moves the count difference by 1, but loss of lock needs 2, so one slip
       in the ramp goes unflagged, and after a second slip lock is never reported again.
     - high
     - Loss when the difference moves by 1 from its value at lock; the difference restarts from
       zero after each loss.
     - Logic bench case ``single_slip`` (flagged within 1 us, lock declared again, the flag held
       until cleared); the logic fault ``lockdet_two_count`` must fail it.
   * - R4
     - Calibration steps 2 and 3 leave earlier trims in the path, so a 0.3-step error in one
       coarse cell is copied into the next and into every later tap.
     - high
     - Steps 2 and 3 keep the step-1 codes on every cell not being matched, use the first coarse
       cell reversed as the only reference, and load the matched codes together at the end.
     - Logic bench case ``cal_coarse`` (taps after the large cell move -0.002 step on the typical
       tables; each coarse residual is read on the fine pair ahead and carried into the line,
       doc/notes/moncal-coarse-residual.md). On a copy of the transistor monitor with c3's
       difference drawn 7.5% large, ``monitor_cases.coarse_mean_steps`` and
       ``monitor_cases.coarse_worst_steps`` (rows monitor_case_coarse_mean, 0.1 step, and
       monitor_case_coarse_tap, 0.2 step) at tt.
   * - R5
     - Stepping a fine line's four trims together moves its tap-4 threshold by 0.8 step a code,
       leaving up to 0.4 step against a 0.1-step allowance.
     - high
     - After the common stepping, single trims are stepped, alternating between the line's two
       halves, until the tap-4 comparator flips.
     - Logic bench cases ``cal_span`` (span 0.012 step off on the typical tables) and
       ``cal_span_range``. The fine trim bits now weigh 1, 3, 8 and 16 times bit 0 and the sequencer
       searches by position, because a single trim step of 0.18 step could not end within 0.1
       (doc/notes/moncal-span-residual.md). On a copy of the transistor monitor with line 3 drawn
       0.4 step long, ``monitor_cases.span_end_steps`` and ``monitor_cases.span_half_steps`` (rows
       monitor_case_span, 0.1 step, and monitor_case_half_span, 0.2 step) at tt.

Review of the first cut
-----------------------

The first-cut transistor loop was reviewed by reading every leaf, level, bench and measurement
script and by short decks at single corners and crossings. The loop gain, the spur, the op-amp
loops and the pump matching at the crossings held. The rows below are the faults shown, with their
repairs. The review also found the leaf schematics written by a program from cell descriptions;
the schematics in cells/ are now the sources.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ss, -40 C, 1.14 V cmldiv2 gave 112 mV differential under its real load, cml2cmos took one
       phase on 35 uA from the beta multiplier, and the first TSPC divided by 3, so the feedback
       divided by 48.
     - high
     - cmldiv2's tail raised to 250 uA a latch with 1.6 kOhm loads; cml2cmos is an NMOS pair that
       takes both phases on a 200 uA tail mirrored from the V/R branch, AC-coupled into a
       self-biased inverter and a buffer.
     - ``vco.div_miscount_bands`` (row divider_count): the whole divider on the tank at every band,
       at every corner and both temperature ends; the divider and vco benches at the crossings
       (doc/crossings.md).
   * - F2
     - The divider benches drove and loaded ideally: 9 fF on cmldiv2 where cml2cmos puts 31 fF, an
       ideal square wave and current into cml2cmos, 5 fF on the edge buffer.
     - high
     - Each bench drives its block from the netlist of the stage ahead, loads it with the next one
       and biases it from the bias block: the divider bench runs on the tank, and the vco bench
       loads the fb edge buffer with the pfd, the monitor's input stage and the logic's branch.
     - ``divider.chain_ratio`` and ``divider.tspc_toggle_max_ghz`` (rows divider_ratio and
       divider_toggle) and ``vco.div_miscount_bands``.
   * - F3
     - The vco bench read 2.760 GHz from a dead tank ringing after its 2 mA kick, and the start-up
       margin at ss, 125 C, code 31 was about 1.35, because the tail had been cut to meet the
       swing limit at code 0.
     - high
     - Each band starts from a 50 uA kick and is read only where the swing holds; the tail follows
       the band code in five binary segments (1.9 to 2.7 mA at tt) on a wider pair.
     - ``vco.swing_min_v``, ``vco.startup_margin`` and ``vco.swing_max_v`` (rows tank_swing_min,
       vco_start_margin and tank_swing) at every corner and both temperature ends.
   * - F4
     - The pump's dump node could only sink, so in a 4 ns DN pulse it fell to 3 mV and UP and DN
       delivered 463 against 510 uA*T.
     - medium
     - A class-AB dump follower that sources and sinks the whole pump current.
     - ``pump.charge_mismatch_pct`` (row pump_charge): 4 ns UP and DN pulses through the PFD at the
       window's ends and centre, at every corner and the crossings.
   * - F5
     - The converter, window comparator and op-amp biases followed the beta multiplier's 2.5x
       spread, weakening the converter exactly where F1 failed.
     - medium
     - They mirror the V/R branch (about +-15% over corners); the V/R amplifier's own bias stays
       on the beta core, which starts the branch.
     - ``divider.ibias_c2c_ua`` and ``divider.win_range_errors`` at the corners and crossings.
   * - F6
     - Under mismatch the monitor bench applied one comparator's offset, measured apart, to all 16
       thresholds.
     - medium
     - Each comparator's threshold measured in place on its own taps, with the calibration.
     - The monitor bench finds all 16 thresholds at once on their own taps in the monitor of its
       corner or sample, moving each comparator's skew by the trims of the fine cells just ahead
       of it and reading the skew from its own input crossings, first in calibration (for moncal's
       tables) and again with the found codes in operation (to judge the calibrated monitor);
       ``monitor.inl_untrimmed_steps`` and ``monitor.span_error_steps`` come from these, under 8
       samples.
   * - F7
     - The loop's preset band was written into the bench per corner, and the loop and pump benches
       could not run at a crossing.
     - medium
     - The loop bench takes its band from the model's search at the same corner in the same script;
       the pump bench chooses its own band from the tank; every bench takes a temperature, a supply
       and passive corners.
     - ``loop.band_code`` and ``model.search_code_error`` at every corner; the loop at the crossings
       (doc/crossings.md).
   * - F8
     - The sign-off took 37 to 40 minutes on 8 cores, with calibration, models, jitter, layout,
       flow and faults still to come, where a CI machine may have 2 cores and 120 minutes.
     - high
     - The whole sign-off kept under 180 CPU-minutes.
     - CI prints the sum of every bench run's time (tools/cpu_minutes.py) beside the wall time.

Review of the calibration change
--------------------------------

Reading each coarse residual on the fine pair ahead and carrying it into the line as a lead
(doc/notes/moncal-coarse-residual.md) changed the calibration, so the changed sequence of
doc/logic.md was reviewed the same way, apart from its design and from the requirements, the plan
and the measured trim weights at tt alone. Cases were worked through step by step, and some were
counted with a threshold model of the sequence written for the review alone. The coarse
differences' spread under mismatch was not among the facts given, so 2% or 5% rms was assumed
where a row needs it. None of the rows below has been
simulated on transistors yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - As written, the lead of lines 4 to 8 subtracted the earlier match errors where they must be
       added. With c2 0.10 step short, lines 4 to 8 end 0.18 step off instead of 0.01.
     - high
     - None needed in the logic, which adds them (drift holds their negative sum). The wording of
       doc/logic.md and of the sequencer's comment was wrong and is corrected.
     - ``case_cal_coarse`` (-0.002 step) and the sweep of c3's difference from 0.80 to 1.30 of
       nominal in the note (at most 0.045 step), on the model.
   * - C2
     - Line 8's lead sums eleven readings, each truncated by 0 to 1 position, so its error reaches
       6 positions (0.55 step), about 0.09 step rms.
     - medium
     - Open. No single reading shows a line's whole lead, because with the matched codes loaded
       the tap-2 comparator of line n sees the trim changes of c2 to c(n-1) and not their match
       errors. Each match error is now also read at the line's tap-4 comparator and averaged
       with the tap-2 estimate, which gave no measurable gain on 16 random spreads of the tables
       (median worst threshold 0.11 step either way). The centring of step 4 removes the part
       common to every lead (doc/notes/moncal-match-error-chain.md).
     - Pending ``review_calibration_change``. ``case_cal_spread`` (one random draw of c2 to c7
       and every comparator offset, worst threshold 0.138 step against 0.15, model).
   * - C3
     - The lead moves both thresholds of a line, but only the tap-2 threshold carries the null's
       residual. With c1's residual at 2 positions, k3 improves from 0.25 to 0.07 step and k4 moves
       from 0 to -0.18 step.
     - medium
     - Each line's second half is offset by the tap-4 lead less the tap-2 lead, so only the tap-2
       threshold takes the null's residual (doc/notes/moncal-tap4-null-residual.md).
     - ``case_cal_null_residual`` (k3's offset 0.5 ps low): k4 from +0.163 to -0.035 step, model.
   * - C4
     - Step 3 matches each line to the raw difference of the coarse cell ahead of it, not to the
       difference that step 2 equalised. With c2 0.2 step long, k6 ends 0.25 step off.
     - medium, high above about 3% rms coarse spread
     - Lines 2 to 8 are spanned against c1 reversed. Line 1 is spanned against o5 and offset by
       o5's difference against c1's, read in step 2 at k3 and k4 and shared between its halves
       (doc/notes/moncal-span-reference.md).
     - ``case_cal_span_reference`` (c2's loads and o5's reference load 5% long): k6 from -0.175 to
       +0.004 step and k2 from -0.324 to -0.111 step against the other lines, model.
   * - C5
     - Both centring searches stop on the lowest setting that reads high, so their residuals
       average instead of cancelling (a 0.16 step shift of every reading with 0.17 and 0.15 step
       residuals).
     - medium
     - After the coarse centring the remaining error is read at k9 on the f5 pair and at k8 on the
       f4 pair, and every line's first half moves by the mean of the two readings
       (doc/notes/moncal-centre-residual.md).
     - ``case_cal_centre``: the centre from -0.157 to +0.007 step with o2's reference load 0.55 ps
       long, and from -0.064 to +0.009 step on the typical tables, model.
   * - C6
     - The calibrated pitch is half of c1's difference (1.975 steps at tt). A reading scaled by the
       untrimmed fine step puts the end thresholds at +-14.81 steps and errs by 1.15 steps at
       -14.85.
     - low
     - Open: the monitor bench on transistors defines the step as a quarter of c1's difference.
     - Pending ``review_calibration_change``.
   * - C7
     - The plan did not say where position 6 is counted from. Counted from the bottom of the
       range, 41 of 300 random samples fail calibration.
     - medium
     - The logic counts it from mid-scale (both cells at code 10), and doc/logic.md now says so.
     - ``case_cal_typical`` and the 40 random copies of the tt tables in the note (none failed).
   * - C8
     - A recalibration that fails in run returns the codes to mid-scale.
     - low
     - None. A failed calibration leaves every reading invalid until a calibration passes
       (doc/logic.md, Monitor readings), so no wrong reading is reported.
     - ``case_cal_stuck`` (codes back to mid-scale, failure flag).
   * - C9
     - The 690 cycles are a best case, and a calibration with mismatch may take 950 to 1100.
       (The sequence now takes 800 cycles on the typical tables and 810 to 996 on the calibration
       cases with mismatch.)
     - low
     - None. busy and the readings' valid flag follow the calibration whatever its length; the
       datasheet gives the measured count on the typical model.
     - ``case_cal_repeat`` (readings invalid while busy).

Findings in the landed design
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With cal from sg13g2_buf_1 the calibration path is 4.6 ps slow at tt, and the replay
       reads 2.02 steps.
     - high
     - The calibration pass's gate from a local inverter of calb.
     - ``monitor.inbuf_mode_skew_steps`` (row monitor_mode_skew).
