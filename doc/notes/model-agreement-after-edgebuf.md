# model bench: agreement with the transistor loop after the edge buffer change

After the edge buffer gained two inverters and the bank became its extraction, the largest difference between the model's and the transistor loop's phase-error trajectories after the same step rose from 16.9% to 21.7% of the initial error at tt (18.9% at ss, 19.1% at ff), against the 20% of row model_agreement. The loop itself locks at every corner with at least 53 degrees of margin.

The two trajectories were compared cycle by cycle, with vctrl averaged over each reference period and the tank's frequency counted over it, and the transistor's frequency set against the model's law at the same vctrl. Neither the edge buffer's delays nor the PFD's moved the figure (20 ps on the feedback buffer or 50 ps on both PFD delays moved it by less than 0.02 points). Three faults did, and each now has its own fix.

- The release state. The bench gave the model the transistor's vctrl 1 ns before the release as a single sample, and the tank's ripple on vctrl is tens of mV at twice its frequency. At ff the sample read 33 mV under the mean (0.599 V against 0.632 V), at ss 8 mV over it. vctrl_release_v is now the mean over whole tank periods in the 2 ns before the release (model_fit.period_mean).
- The oscillator's law. The session read every frequency before the tail settled, 0.9 MHz low at tt (doc/notes/model-oscillator-tail-gate-settling.md). The session now starts the tail gate where it settles, and the transistor loop starts from the same kick and tail as the session's run of its band. The transistor loop's frequency now stays within 0.65 MHz of the law at the same vctrl through the step at tt and ff, where it was 1.0 to 2.0 MHz off. At ss it still runs 0.5 to 1.6 MHz faster.
- The pump's charge. The transistor pump keeps the charge of its current sources' drains that move with vctrl in a pulse, about 30% of the first pulse's charge (doc/notes/model-pump-switched-load.md). The model now carries that load with each switch, fitted from the phase detector deck with vctrl free.

| Corner | Band | Before | Release state and law | All three fixes |
|---|---|---|---|---|
| tt | 10, now 11 | 21.72 | 24.43 | 14.09 |
| ss | 8 | 18.90 | 14.54 | 15.07 |
| ff | 10 | 19.10 | | 17.81 |

With the law raised, the code nearest 3.2 GHz at tt moved from 10 to 11, so the transistor loop at tt now runs in band 11, starting 7.5 MHz under the reference rather than 9.2 MHz over it.

## Attempts

The fixes were first tried on the model alone against the transistor trajectories of the sign-off run of commit f8cc9d4, with the model re-run from the same release state. The pump's loads first came from a fit over every offset of the phase detector deck, up to 400 ps, which gave a larger dn load than the loop sees. Fitted over the offsets the step covers (within its 200 ps), they gave the last column.

| Model (step_error_pct) | tt | ss | ff |
|---|---|---|---|
| sign-off run | 21.72 | 18.90 | 19.10 |
| release state as a mean | 21.21 | 15.09 | 9.10 |
| and the law with the tail settled | 19.09 | 14.20 | 18.80 |
| and the pump's loads fitted over every offset | 32.20 | 11.93 | 20.18 |
| bench run, loads over every offset, loop started settled | 13.78 | | 20.63 |
| the same transistor runs, loads within 200 ps | 14.06 | | 17.79 |

At ff the law still stands 0.5 MHz over the transistor loop at the same vctrl (probably because the session forces vctrl through 10 ohm while the loop's vctrl carries the tank's ripple), which costs about 2 points there.

Runs: the loop bench in the sign-off run of commit f8cc9d4; the loop bench's fit by hand at tt, ss and ff on that run's netlists (build/h-model12/fit_CORNER); the model step re-run by hand against those trajectories (build/h-model12/exp); the loop bench under `signoff sim` at tt and ss with the first two fixes (build/h-model12/loop_CORNER), at tt and ff with all three and the loads over every offset (loop2_CORNER), and at tt, ss and ff as it now stands (loop3_CORNER).
