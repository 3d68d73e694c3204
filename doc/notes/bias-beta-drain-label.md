# bias: beta multiplier drain on a stray net

As first drawn, the drain of the 8x NMOS of the beta multiplier carried the label vx instead of vp, so the PMOS diode had no current path of its own. The operating point settled with 0.33 uA in the core instead of 10 uA, the start-up node su stayed at 0.27 V and the kick transistor kept pulling on vp. Every mirrored output was low by a factor of 30.

The drain was labelled vp, which closes the multiplier loop. The start-up pull-up was also made weaker (0.15/20 um) and its pull-down stronger (10/0.5 um), so that su falls to a few millivolts once vn rises. The core then runs at 9 to 10 uA at all three corners.

Run: operating point of the bias block with diode loads on every output and the V/R amplifier, op.sp at tt, ss and ff.
