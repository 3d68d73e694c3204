# logic: reading valid for one cycle after a calibration starts

The valid bit of the monitor readings was the last stage of a three-cycle shift register of the condition "enabled, calibrated, not busy, cal low". When a periodic calibration started, busy and mon_cal rose one edge after the start request, and the shift register carried the old condition for one more edge. On that edge the last reading register took the bits captured after the monitor had already switched to its calibration input. The logic bench's readings check (valid low and the last reading held on every edge with busy or mon_cal high) failed twice, once at each repeated calibration.

The valid bit is now the present condition and the three delayed copies together, so it falls on the same edge as busy rises and still waits three edges after a calibration ends.

Runs: logic bench, readings case (now part of case_lock) with the calibration interval cut to 4000 cycles, on the model with the synthetic loop parameters and the typical monitor tables; it failed before the change and passes after it.
