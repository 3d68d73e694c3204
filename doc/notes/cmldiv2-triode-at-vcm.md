# cmldiv2: tail and clock pair in triode at the operating point

The first latch used 5 um tail units at L 0.5 um, 4 um clock devices and 700 uA per latch. With the clock gates at vcm (0.65·vdd, 0.78 V at typical) the clock devices needed 0.65 to 0.7 V of Vgs, which left 0.07 to 0.12 V across the tails against a Vdsat of 0.19 to 0.23 V. At ss, 125 C the clock devices themselves dropped out of saturation. A first fix with 350 uA per latch and 1 kohm loads then gave almost no output swing at 125 C, because the latch pair no longer regenerated within half a clock period.

The tail units became 15 um at L 0.3 um, the clock pair 16 um, the input pair 12 um so that its lower Vgs lifts the clock pair's drain, and the latch pair 8 um. The current fell to 150 uA per latch with 2.7 kohm loads, which puts the free-running frequency near 1.5 GHz, half of the band centre. Every device now keeps at least 45 mV above Vdsat at the operating point, at every corner and temperature end.

Shown by the divider deck div2.sp at ss, 125 C and by the vco bench figure cmldiv2_unsaturated.
