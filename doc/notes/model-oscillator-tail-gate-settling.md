# model bench: oscillator frequencies read before the tail settled

The oscillator session reads each code's frequency 1.25 ns after the tank is kicked. In the sign-off run of commit f8cc9d4 the transistor loop at tt ran 0.9 to 1.0 MHz faster than the fitted law at the same cycle-averaged vctrl, through the whole 540 ns (0.3 to 1.4 MHz at ss and 1.0 to 2.0 MHz at ff). That offset is a frequency step that the model did not see, and it moved the loop's trajectory by about 4 points of model_agreement at tt.

A 100 ns run of code 10 at vpre at tt showed the cause. The start of the tank lifts the tail device's gate (xvco.tailg, behind its RC filter) by about 1.7 mV, and the gate then creeps back over about 100 ns. The swing follows it down by 3 mV and the frequency rises by 0.8 MHz. The varactor's bias nodes (xbank.vlp and vln) also creep, but starting them by .ic without the offset that the kick puts on their coupling capacitors changed the frequency by less than 0.1 MHz. Starting the tail gate 1.7 mV under its operating point instead held the frequency within 0.05 MHz from 5 to 40 ns.

Every run of the session now starts the tail gate off its operating point by an offset that the session carries from run to run, as it carries the kick: each run measures the gate's mean in its own window and moves the offset by the gate's error. The gate stays within 0.25 mV of its operating point in every window, at every corner and temperature. The loop bench starts its transistor loop with the kick and the tail offset that the session found for the band it runs, so both start from the swing and tail they settle to.

| Code 10 at vpre, tt (MHz) | Before | After |
|---|---|---|
| Session, read at 1.25 ns | 3208.33 | 3209.19 |
| Transistor loop's free run at the release, at the same vctrl | 3209.34 | |
| Fitted law at the loop's free-running vctrl | 3208.44 | 3209.30 |

At ff the sweep rose by 2.2 MHz, to 0.5 MHz over the loop's locked frequency of the sign-off run, and at ss it moved by -0.1 MHz, which leaves about 1 MHz at ss not explained. At tt the fitted code nearest 3.2 GHz moved from 10 to 11 (band 10 and 11 lie 9.2 and 7.5 MHz either side of it), so the transistor loop at tt now runs in band 11.

Runs: the oscillator deck of the model bench by hand on the sign-off run's tt netlist at code 10, 100 ns long, and 40 ns each with the varactor nodes and with the tail gate set by .ic (build/h-model12/drift2), the fits of the loop bench by hand at tt, ss and ff on the sign-off run's netlists (build/h-model12/fit_CORNER), and the loop bench under `signoff sim` at tt, ss and ff.
