# bank: plate tracks coupled into the code steps

The first layout placed the 31 units in one row with the bits spread through it (bit 4 at every other distance from the centre unit, bit 0 in the centre) and ran each plate net along the whole array on a metal3 track, 0.3 um wide at 0.6 um pitch, to its bias resistor at the right end. Each plate net then carried about the same track length whatever its number of units, so the wiring on one plate was 54 fF for bit 0 and 9 fF a unit for bit 4, most of it coupling to the neighbouring tracks (31 fF from b0p to b1p alone). An open switch leaves its unit in series with that wiring, so a bit-0 unit that is off still shows about 22 fF, against about 5 fF on the schematic. The bank bench on that extraction gave a largest step departure of 0.91 LSB at tt, 27 C, on the step from code 7 to code 8, against 0.10 LSB on the schematic with its estimated loads.

The array was rearranged so that the wiring of each plate net grows with its number of units:

| Change | Reason |
|---|---|
| Bits nested about the centre unit (bit 1 at distance 1, bit 2 at 2 and 3, bit 3 at 4 to 7, bit 4 at 8 to 15) | each track spans only its own units, and every bit keeps the centre as its centroid |
| Plate bias resistors in two gaps beside the centre unit, plate nets on the left, and the inverter outputs on metal3 lines under the array | no plate track runs beyond its own units to reach its resistor |
| Plate tracks 0.2 um wide at 1 um pitch, and at least 0.95 um from the band lines | the side coupling between tracks falls to a few fF |

The plate wiring is now 8.7, 8.4, 7.4, 6.8 and 6.2 fF a unit for bits 0 to 4 (b0p to b4p), and the extraction's wiring capacitance is 818 fF in all, against 1030 fF before.

| Bank | Step departure, tt, 27 C | LSB (differential) | Code 0 | Code 31 |
|---|---|---|---|---|
| schematic with estimated loads | 0.10 LSB | 15.5 fF | 541 fF | 1022 fF |
| first layout, extracted | 0.91 LSB | 13.7 fF | 603 fF | 1027 fF |
| nested layout, extracted | 0.28 LSB | 13.7 fF | 602 fF | 1028 fF |

The bank bench (benches/bank.py) on the nested layout gives 0.28 LSB at tt, 0.26 LSB at ss and 0.30 LSB at ff, the same within 0.002 LSB at -40 and 125 C, against the 0.5 LSB limit. The worst step is still 7 to 8, where three bits turn off and one turns on. The extracted bank has about 61 fF more differential capacitance than the schematic at code 0 and about 6 fF more at code 31, so its LSB is 11% smaller, mainly from the unit plates' wiring and the coupling across each switch.

Shown by the bank bench on Magic's extraction of each layout (signoff extract signoff/bank.toml bank) at tt, 27 C by hand, and by signoff run signoff/bank.toml at every corner and temperature end for the nested layout.
