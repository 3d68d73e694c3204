# vco: start-up margin and swing limit could not both hold with a fixed tail

With the 128 um pair and a fixed tail of 21 units (2.1 mA at typical), the small-signal start-up margin was 1.31 at ss, 125 C, code 31 and 1.90 at ff, 125 C, code 31, and already 1.95 at ss, 125 C, code 0. Raising the fixed tail far enough for a margin of 2 at ss, 125 C, code 31 takes about 1.5 times the current, while the swing at ff, -40 C, code 0 was already 0.485 V against the 0.5 V limit.

The margin is the pair's negative conductance over the tank's loss conductance, G/I times I times Rp, and the single-ended swing is about 0.4 I Rp. Between ss, 125 C and ff, -40 C the V/R tail current moves by 1.48 times, and the tank's parallel resistance at code 31 by 1.41 times (coil resistance rising with temperature, switch losses). Both limits can only hold together if G/I is above about 3.2 per volt at ss, 125 C, where the 128 um pair gave 2.86 (gm/Id of 11.4 at 7 uA/um).

Three changes make room for both:

| Change | Effect |
|---|---|
| pair widened to 384 um (192 fingers), 2.5 uA/um at code 0 | G/I 4.1 per volt at ss, 125 C |
| bank's fixed cap_cmim cut from 2 x 14.87 um to 2 x 11 um squares | takes out the pair's extra 0.29 pF, code 0 stays at 3.44 GHz at typical |
| tail of 19 units plus 0.27 unit a code, from five binary segments switched by the band bits | current rises with the tank loss, 1.89 mA at code 0 to 2.71 mA at code 31 at typical |

The tail follows the band rather than the swing because a peak-detector loop would add a settling time to every band run and a loop to keep stable. A four-level tail on band3 and band4 alone moved the frequency at each step of the tail (doc/notes/vco-tail-step-moves-frequency.md).

Tail current per band and the limits, from the vco bench:

| Corner | Tail, code 0 | Tail, code 31 | Start-up margin, code 31 | Smallest swing | Largest swing |
|---|---|---|---|---|---|
| tt, -40 C | 1.90 mA | 2.70 mA | 3.92 | 0.370 V | 0.416 V |
| tt, 125 C | 1.87 mA | 2.70 mA | 2.67 | 0.283 V | 0.321 V |
| ss, -40 C | 1.56 mA | 2.19 mA | 3.39 | 0.287 V | 0.359 V |
| ss, 125 C | 1.56 mA | 2.23 mA | 2.28 | 0.216 V | 0.277 V |
| ff, -40 C | 2.30 mA | 3.32 mA | 4.73 | 0.435 V | 0.478 V |
| ff, 125 C | 2.24 mA | 3.28 mA | 3.20 | 0.341 V | 0.369 V |

The margin falls with the code at every corner, because the tank loss rises faster than the tail, so the bench sweeps the admittance at codes 0, 15 and 31 and reports the smallest.

Shown by the tank admittance decks acm.sp (pair width, fixed cap and tail at ss, 125 C, ff, 125 C and ff, -40 C), the transient decks tr.sp at ss, 125 C and ff, -40 C, and the vco bench deck vco.sp at every corner and temperature end.
