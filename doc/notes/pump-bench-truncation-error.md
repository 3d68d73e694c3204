# pump bench: static phase error set by the time step

The static phase error is the edge offset at which a locked cycle puts no net charge into vctrl. Near that point the UP and DN pulses each carry about 100 fC and cancel, so the measurement needs the net charge of a cycle to a few tenths of a femtocoulomb. With the default truncation error control and a 20 ps step limit it did not have that accuracy. The same two decks at mid-window, tt, gave the following zeros.

| Transient settings | Zero of net charge (ps) | CPU time per deck (s) |
|---|---|---|
| 20 ps step limit, default trtol | -1.65 | 5.5 |
| 10 ps step limit | -4.08 | 9 |
| 5 ps step limit | -4.58 | 17 |
| 20 ps step limit, trtol=1 | -4.65 | 6.5 |
| 20 ps step limit, reltol=1e-4 | -4.67 | 7.2 |

The transient decks of the bench now use trtol=1 with the 20 ps step limit. A larger step limit (50 or 100 ps) moved the feedback edge itself by several picoseconds and is not used.

Runs: spe_mid_1 and spe_mid_2 of the pump bench at tt, repeated with each setting.
