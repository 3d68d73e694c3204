# bank: varactor bias for a flat gain across the window

With the source, drain and well of every varactor on the tank at vdd, the oscillator gain on the band near 3.2 GHz was 5 to 17 MHz/V near vwin_lo and 130 to 158 MHz/V near vwin_hi, and 33 MHz/V at the window centre at ff, 125 C. The loop bandwidth and phase margin would then depend on the lock point by an order of magnitude.

The inversion edge of the sg13_lv PMOS lies at a Vgs of -0.33 V at typical, moving from -0.23 V at ff, 125 C to -0.43 V at ss, -40 C, and the small-signal capacitance goes from 10% to 90% of its range within about 0.2 V. With the channel at vdd the edge sits near 0.7·vdd. Moving one AC-coupled group so that its edge falls at the window centre is not enough, because the varactor sees the tank swing of only ±0.2 to ±0.4 V, which spreads the edge over about half the window, and the profile deck at typical gave 40 MHz/V at 0.275·vdd, 227 MHz/V near the centre and 124 MHz/V at 0.725·vdd.

The varactors are therefore split into two groups on each side, with their gates on vctrl:

| Group | Devices per side | Source, drain and well | Inversion edge at typical |
|---|---|---|---|
| upper | 9 × 2/0.5 um | on the tank (vdd) | 0.7·vdd |
| lower | 8 × 2/0.5 um | AC-coupled through 2 pF of cap_cmim, biased at vbl through 100 kOhm of rppd | 0.3·vdd |

The upper group stays on the tank because an edge near 0.7·vdd at ss, -40 C would need a channel bias above vdd.

vbl is one Vgs of a replica PMOS (0.5/0.5 um, well tied to its source, gate and drain on vss) fed from vdd through 80 kOhm of rppd, about 6 uA. It follows the threshold over process, so the lower edge stays near 0.3·vdd. The replica runs at a current density where its Vgs falls with temperature more slowly than the varactor edge, so the lower group rises a little with temperature, as the upper one does. A replica at a tenth of that density with its gate on a divider at 0.2·vdd held the lower edge fixed in the window, and left the gain at 55 MHz/V in the middle of the window at ff, 125 C. The coupling capacitor keeps 0.9 of the swing on the lower group, and its 0.8 MHz pole with the bias resistor puts their noise below 0.02 ps of jitter (an estimate from the resistor noise and the group's gain, not a simulation).

The new parasitics are counted as wire loads: the n-well of each group to the substrate (about 1.3 fF a device, from the kit's well junction model, 12 fF for each group), and the bottom plate of each coupling capacitor on the tank (14 fF). The upper group's well now counts on the tank too. The fixed capacitance was trimmed to keep 3.52 GHz at code 0 at typical.

The unit plates were biased by an NMOS pull-down and a PMOS pull-up on each plate. Each band now has one minimum inverter driving both plates through 12 kOhm of rppd, which cut the bank from 27 to 20 MOSFETs. With 20 kOhm plate resistors the swing at ff, -40 C, code 0 rose from 0.469 V to 0.501 V, past the oscillator's 0.5 V limit, and 12 kOhm holds it at 0.485 V. The plate resistors carry almost no signal in a band that is switched in. At ss, 125 C, code 31 the swing is 0.124 to 0.130 V against 0.129 to 0.136 V before.

Gain on the band nearest 3.2 GHz, from ±25 mV steps in the vco bench, and its smallest and largest value over the window from 0.05·vdd steps in the profile deck:

| Corner | Band | At 3.2 GHz | 0.3·vdd | 0.5·vdd | 0.7·vdd | Over the window |
|---|---|---|---|---|---|---|
| tt, 27 C | 12 | 92 MHz/V | 96 MHz/V | 97 MHz/V | 101 MHz/V | 92 to 106 MHz/V |
| tt, -40 C | 13 | 105 MHz/V | 90 MHz/V | 106 MHz/V | 94 MHz/V | 84 to 110 MHz/V |
| tt, 125 C | 12 | 78 MHz/V | 96 MHz/V | 79 MHz/V | 104 MHz/V | 79 to 103 MHz/V |
| ss, -40 C | 8 | 123 MHz/V | 106 MHz/V | 118 MHz/V | 95 MHz/V | 72 to 121 MHz/V |
| ss, 125 C | 7 | 99 MHz/V | 109 MHz/V | 91 MHz/V | 114 MHz/V | 93 to 117 MHz/V |
| ff, -40 C | 18 | 95 MHz/V | 77 MHz/V | 96 MHz/V | 86 MHz/V | 73 to 98 MHz/V |
| ff, 125 C | 17 | 79 MHz/V | 83 MHz/V | 73 MHz/V | 87 MHz/V | 72 to 89 MHz/V |
| ff, 125 C, 1.14 V | 17 | 96 MHz/V | 93 MHz/V | 90 MHz/V | 102 MHz/V | 83 to 102 MHz/V |

The bank presents 255 to 303 fF on vctrl at the window centre while the tank oscillates (vctrl_cap_ff), which the filter's C2 must count.

Shown by the vco bench deck vco.sp at tt, ss and ff at -40 and 125 C, at typical at 27 C and at ff, 125 C, 1.14 V, and by the single-band profile decks prof.sp at the same corners.
