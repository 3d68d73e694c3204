# logic bench: two cases after the model refit

The logic bench reads the typical loop and monitor models' parameters from model/params_tt.txt and model/monitor_params_tt.txt, which `make model-params` fits to block measurements. They were refitted after the edge buffer became four inverters, the bank became its extraction and the pump model gained its switched load. On those files two cases failed and the other eighteen passed.

case_tracking finds, with tracking off, the oscillator pull that holds vctrl just above the window (0.959 V at -20.48 MHz), then repeats the start-up with that pull applied at release and expects above at enable. The repeated start-up locked in band 10 with vctrl at 0.726 V, so above was not asserted and no band step followed. On the refitted model the typical frequency lies close to the middle between bands 10 and 11 (the transistor loop at tt now lands in band 11), so the search's rounding trial can end in either band, and the case's pull belongs to the first start-up's band. The case's premise of one band does not hold here. It has not been changed.

case_cal_spread read a threshold 0.190 step from ideal against its 0.15 step limit, on monitor tables that moved by less than 0.1 ps from the earlier fit. Its cause was not looked into. On the monitor tables fitted after the input stage's calibration pass was mended (moninbuf-cal-pin-kick.md) it passes again with its worst threshold 0.105 step from ideal. Nothing in the logic changed, so this shows how near its limit the case sits rather than a repair.

case_tracking stands as a listed miss in signoff/pending. With the earlier loop parameters the bench passed, but they lack the pump's switched load and cannot drive the current model.

Runs: the logic bench under `signoff sim` at tt on both refitted files, and with the earlier monitor file and the refitted loop file (case_tracking alone failed).
