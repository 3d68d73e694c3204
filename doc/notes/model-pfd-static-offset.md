# model: static phase offset of the PFD and pump taken from the PFD's outputs

The PFD model first took its four delays from the PFD's outputs at half the supply: up and dn 209 and 204 ps after their clock edges, and cleared 191 and 170 ps after the later of the two at typical. With equal pump currents that puts the model's zero of charge at a feedback edge 16 ps early, and in the loop bench's phase step the model settled at -16.3 ps where the transistor loop settled at +3.8 ps. The pump's switches turn on and off at their own thresholds, not at half the supply, so the outputs' edges do not give the charge's timing.

The PFD deck now holds vctrl at vpre and lets the feedback edge slip against the reference by 100 ps a cycle over six cycles, and the charge of each cycle from the hold source gives the offset at which the charge crosses zero: -3.2 ps at typical and -6.5 ps at ss, with a slope of 568 uA and 454 uA. The model keeps the measured rise delays and up's reset delay, and dn's reset delay is set so that the model's charge crosses zero at that offset.

In the loop bench at typical the model now ends its run at -7.5 ps, against -19.2 ps before and +3.5 ps on transistors, and step_error_pct went from 16.1% to 16.0% (15.7% with the first, narrower sweep). A first sweep of five cycles at 62.5 ps a cycle did not reach the zero at ss, where the slower buffers moved the offsets by 140 ps, and the bench stopped; the wider sweep covers every corner run.

Runs: the loop bench at tt before and after the change, the PFD deck at tt and ss, and the model's step run with the dn reset changed by hand.
