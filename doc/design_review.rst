Design review
=============

The plan was reviewed before any circuit was designed. The reviewers worked concrete cases through it
by hand (headroom, range, stability and start-up at the worst corner, the logic's sequences and the
CPU time of the longest run) and reported only faults that they could show. A second reading of the
plan and the specification, also without simulation, added five cases (R1 to R5 below). Each row gives
the failing case, its severity, the fix taken into the plan, and the bench figure or run that covers
it. High means the IP would miss a binding row or not work. Rows whose covering part is not built
yet stand in ``signoff/pending`` until it is.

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
     - Logic bench cases (frozen band controller during the ramp, fixed 16 and 30 MHz offsets, a
       one-count dither in lock). Not built yet: pending ``logic``.
   * - 2
     - The far comparators sit behind about 17 cells, whose summed path mismatch (1.3 to 1.8 steps
       sigma) exceeds the 3-bit comparator code on most samples.
     - high
     - Stage-by-stage nulling from the input: each comparator by its own code, then by the trim of
       the cell just ahead of it on its path.
     - Monitor bench under 8 mismatch samples, largest code per sample. Not built yet: pending
       ``monitor_calibration``.
   * - 3
     - With one edge on both inputs every selected load pushes the same way, so no comparator sees
       a fine line against its coarse cell and span matching runs out of trim on every part.
     - high
     - A cell's switched load can sit on either path (off, +d, -d); coarse differences are matched
       with the earlier cell reversed, fine spans against the coarse cell ahead, set reversed.
     - moncell_coarse and moncell_fine carry the three-way select now. The 25% planted-load case
       and the failure flag come with the calibration: pending ``monitor_calibration``.
   * - 4
     - The monitor's error budget did not close: quantisation takes 1 step of the 1.5, and code
       residuals and uncalibrated differences take the rest.
     - high
     - Error budget of 1.00 + 0.10 + 0.15 + 0.10 + 0.10 steps; coarse comparator codes, fine cell
       trims of 0.2 step.
     - ``monitor.span_error_steps`` and ``monitor.replay_error_steps`` with 8 samples. Pending
       ``monitor_calibration``.
   * - 5
     - ref and fb reach the PFD and the monitor with different edge rates and loads; 10 ps of edge
       mismatch moves every reading by 1.4 steps and the static phase error by as much.
     - high
     - Identical edge buffers regenerate ref and fb at the block boundary; every user takes a
       branch after them; the calibration mux sits ahead of the fb buffer with a dummy on ref.
     - Pump and monitor benches drive ref from a 50 ohm source with a 150 ps edge and take fb from
       a TSPC stage, at every corner.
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
     - ``vco.fmin_ghz`` and ``vco.fmax_ghz`` at every corner and both temperature ends, on the
       schematic with estimated wire loads.
   * - 8
     - A step of 1.5 LSB against a window of 26 MHz of tuning carries vctrl across the whole window,
       and the controller then hunts every hold-off.
     - medium
     - Thermometer groups for the two top bits, window widened to 0.25 to 0.75 vdd, Kvco near
       100 MHz/V, landing rule at every corner, reversal refused within four hold-offs.
     - ``vco.step_share_max`` at every corner and temperature end now; the model case forcing a
       trip at each threshold comes with the model (pending ``model``).
   * - 9
     - A binary search can end one band from the target, so vctrl settles about 0.27 V from vpre
       and, at ss, past the pump's matched range, where an edge-triggered controller never acts.
     - medium
     - A rounding trial of code and code+1 ends the search; bandctl acts on comparator levels
       sampled after each hold-off, including at enable.
     - Logic case with a comparator asserted at enable and a per-corner model case. Pending
       ``logic`` and ``model``.
   * - 10
     - With PFD and pump running during the search, about 200 uA of pump current overrides the
       preset gate, and the counted band is off by up to two codes.
     - medium
     - The PFD takes a reset held by start-up through preset and search, released with pre_en.
     - ``loop.search_vctrl_dev_mv``: the transistor deck holds the PFD in reset with the preset on
       for ten reference cycles before release, and vctrl must stay within 10 mV of vpre. The
       model case comes with the model.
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
     - ``loop.wall_s`` at every corner; the wall time of the whole sign-off run in CI.
   * - R1
     - Slow corner, start-up with the reference leading: the first DN pulse takes vctrl to ground;
       if the replica then sets UP equal to a DN with no headroom, a few mV of op-amp offset make
       UP zero and lock never comes.
     - high
     - The replica loop's correction is limited so that UP stays above about 80% of its nominal
       current.
     - ``pump.startup_up_ua`` at every corner (vctrl held at 0 V, reference leading).
   * - R2
     - The monitor is calibrated once, cold, and the die then warms to 125 C; a comparator offset
       nulled cold that drifts by 10% moves its threshold by 0.15 step and the reading error past
       1.5 steps, while per-corner benches still pass.
     - high
     - Calibration repeats periodically in run, with readings marked invalid meanwhile.
     - A monitor bench case with codes found at the other temperature end. Not built yet: pending
       ``review_r2_recalibration``.
   * - R3
     - A single cycle slip moves the count difference by 1, but loss of lock needs 2, so one slip
       in the ramp goes unflagged, and after a second slip lock is never reported again.
     - high
     - Loss when the difference moves by 1 from its value at lock; the difference restarts from
       zero after each loss.
     - Logic bench case with one slip. Not built yet: pending ``review_r3_single_slip``.
   * - R4
     - Calibration steps 2 and 3 leave earlier trims in the path, so a 0.3-step error in one
       coarse cell is copied into the next and into every later tap.
     - high
     - Steps 2 and 3 keep the step-1 codes on every cell not being matched, use the first coarse
       cell reversed as the only reference, and load the matched codes together at the end.
     - Calibration case with one coarse difference 7.5% large. Not built yet: pending
       ``review_r4_trim_isolation``.
   * - R5
     - Stepping a fine line's four trims together moves its tap-4 threshold by 0.8 step a code,
       leaving up to 0.4 step against a 0.1-step allowance.
     - high
     - After the common stepping, single trims are stepped, alternating between the line's two
       halves, until the tap-4 comparator flips.
     - Calibration case with a span 0.4 step long. Not built yet: pending ``review_r5_fine_trim``.
