# bank: Kvco across the control window

The varactors' gates sit on vctrl and their channels on a tank biased at vdd, so the window 0.25·vdd to 0.75·vdd spans Vgs of -0.9 to -0.3 V at typical. The PMOS inversion edge lies at a Vgs of -0.35 to -0.4 V for every channel length from 0.13 to 1 um, and a swing of 0.3 to 0.45 V spreads it only by that much. The capacitance is therefore nearly flat in the lower part of the window and steep in the upper part, and the edge moves by about 0.1 V over the temperature range.

With 16 varactor units the gain at the window centre was 133 MHz/V at typical. With 12 units it is 97 MHz/V. The local gain of one band near 3.2 GHz, from 50 mV steps of vctrl, is:

| vctrl | tt, 27 C | ss, -40 C | ff, 125 C |
|---|---|---|---|
| 0.275·vdd | 9 MHz/V | 17 MHz/V | 5 MHz/V |
| 0.375·vdd | 26 MHz/V | 59 MHz/V | 13 MHz/V |
| 0.475·vdd | 77 MHz/V | 141 MHz/V | 27 MHz/V |
| 0.575·vdd | 136 MHz/V | 158 MHz/V | 66 MHz/V |
| 0.675·vdd | 144 MHz/V | 137 MHz/V | 122 MHz/V |
| 0.725·vdd | 135 MHz/V | 108 MHz/V | 131 MHz/V |

The planned range of 60 to 150 MHz/V inside the window is therefore not met in the lower part of the window at any corner, and the gain at the centre is 33 MHz/V at ff, 125 C. Where the search leaves 3.2 GHz below the middle of a band, the loop locks in the flat part: at typical the lock point is at 0.30·vdd with 15 MHz/V. The locked rows (range and band overlap) are met, and the landing rule holds at every corner and temperature end with at least 115 mV to spare. At all three corners the gain stays within 60 to 150 MHz/V (apart from 158 MHz/V at ss, -40 C) between about 0.57·vdd and 0.75·vdd.

Shown by the vco bench decks vco.sp at every corner and temperature end (figures kvco_centre_mhz_per_v, kvco_low_half_mhz_per_v and kvco_high_half_mhz_per_v) and by the single-band profile decks prof.sp at tt, 27 C (code 12), ss, -40 C (code 8) and ff, 125 C (code 18).
