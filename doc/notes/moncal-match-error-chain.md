# moncal: the errors of the coarse matches accumulate along the line

A coarse match leaves its difference long or short by up to one coarse trim step, and every later line carries that error. The sequencer reads each error as the match reading less the null reading of the same line, both truncated to whole positions, and the leads of the later lines add them up. The lead of line 8 thus takes eleven readings. Each truncation lies between 0 and 1 position, so the error of that lead can reach about 6 positions (0.55 step) and is about 1 position rms (0.09 step).

Two facts limit what the thresholds see. The centring of step 4 removes every error common to all lines, so a threshold carries the difference between its own lead's error and that of lines 4 and 5, about six readings for the end lines, and the half position of bias that each truncation adds is common to every lead. A reading of the whole lead at once is not available either. With the matched codes loaded and c1 reversed against c_n, the tap-2 comparator of line n shows the trim changes of c2 to c(n-1) in place of their matched errors, and the two differ by the raw spread of those cells, because c1's reversed load is the only reference that can be placed ahead of a line.

## Change

Each matched error is now also read at the line's tap-4 comparator, on its second pair, which starts from its step-1 null and so holds no coarse residual. The error taken is the mean of that reading and the tap-2 match reading less the null reading, summed in half positions and rounded where it is applied. Two independent readings halve the variance of each error against the truncations of one pair of readings.

## Attempts

| Attempt | Tables | Result |
|---|---|---|
| direct tap-2 reading with the matched codes loaded | worked by hand | rejected before simulation, for the reason above |
| the mean of the tap-2 and tap-4 readings of each error | 16 random spreads of the tt tables | worst threshold median 0.11 step, largest 0.179 step |
| tap-2 readings alone, with the other changes of this revision | the same 16 spreads | worst threshold median 0.11 step, largest 0.179 step |

The random spreads scale the signal-path loads of c2 to c7 by 3% rms and shift every comparator's offset by 0.8 ps rms (seeds 1 to 16). Before this revision the same spreads gave a median of 0.168 step and a largest value of 0.221 step, mostly from the faults of the notes moncal-tap4-null-residual.md and moncal-centre-residual.md. The mean of two readings halved no error that the 16 spreads could show, because the span search's own residual (up to 0.12 step between two lines) and the rounding of the leads are of the same size. case_cal_spread keeps the first spread (worst threshold 0.221 step before this revision, 0.138 after, against a limit of 0.15).

Runs: the 16 spreads through a calibration and a threshold search for the sequencer before this revision, for this revision, and for this revision with the tap-4 readings left out of the error; case_cal_spread before and after.
