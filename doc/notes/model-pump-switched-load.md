# model: the charge that the pump's current sources keep

The pump model drove the filter with the pump's static currents, measured with vctrl held by a source. In the loop vctrl moves by 100 to 200 mV during a 200 ps pulse, and the drain node of the current source that is switched onto vctrl (sup or sdn, carrying the drains of 520 and 320 um of devices) moves with it. That node's charge comes out of the pulse, and when the switch opens the node goes back to the dump node with it, so vctrl never sees it. In the transistor loop at tt, with the pump's current measured through a 0 V source, the first three pulses after the release delivered 72.8, 50.5 and 36.6 fC where the static currents over the same up and dn waveforms give 103.6, 74.7 and 42.3 fC. The model delivered all of it, so its first cycles corrected the phase error too fast.

The phase detector deck now leaves vctrl free on the filter, the window comparators and the bank (its tank at rest on the coil), and reads the pump's current through a 0 V source. Each cycle's shortfall against the static currents, switched by the PFD's own up and dn, is fitted by least squares as a load per switch times the movement of vctrl while that switch is on, plus a constant a cycle (model_fit.switched_loads). The fit takes the cycles whose offset lies within the loop's step of 200 ps, four or five of the deck's six. Over all six, where vctrl moves by up to 200 mV a pulse, the dn load came out 7 to 21% larger, and the residuals were 2 to 4 fC in shortfalls of up to 75 fC. The pump model adds the load of each switch that is on to the filter's node capacitance, and the filter keeps vctrl continuous when a load leaves, so its charge is lost as in the circuit.

| Corner | Load with up on (fF) | Load with dn on (fF) |
|---|---|---|
| tt | 266 | 385 |
| ss | 408 | 355 |
| ff | 271 | 359 |

The charge zero of the deck now comes from the free node. It moved from -0.05 ps to +1.97 ps at tt. The deck takes 30 to 45 s instead of 20 s, because the bank's extraction is on vctrl.

In the transistor loop at tt the loads act somewhat less than the deck gives. With the movement of vctrl read through the tank's ripple, the first pulses imply about 200 fF with up on (266 fF from the deck) and the first large dn pulse about 330 fF (385 fF). The difference is not explained.

Runs: the deck by hand at tt on the sign-off run's netlist, with and without the bank (build/h-model12/drift2, pfdtest), the transistor loop at tt for 92 ns with the pump's current saved (build/h-model12/loopcp), and the loop bench under `signoff sim` at tt, ss and ff.
