# monitor bench: the idle period caught the last reset at ss, -40 C

The power deck ran one 100 MHz period with en high and then lowered en 0.3 ns before the next rising edge, averaging the idle power over the following period. At ss, -40 C and 1.14 V the line takes 4.9 ns to reset after the falling edge, so it was still resetting when the idle period began, and the idle figure read 47 uW. Between 10.0 and 10.5 ns, where the idle period starts, the monitor drew 2.5 mA.

The reset is slow there because of the input stage. Its pass devices bring the output inverter's input up only to about vdd less an NMOS threshold, 0.59 V at ss, -40 C, which is where that inverter switches, so ref_out falls 2.1 to 2.6 ns after ref and the weak keeper finishes the edge. The input stage is left as it is, because its timing on the measured edge must not move.

## Fix

The idle period now comes first: en is low from the start, the monitor is at rest from its operating point, and both inputs still toggle through the gated input stage. en rises 0.3 ns before the second rising edge, and the active period, the reset time and the held bits are taken from that edge. The run ends 0.3 ns after the following rising edge would be due, so a reset of up to half a period is still seen.

| Corner | Idle power, old window (uW) | Idle power, from rest (uW) |
|---|---|---|
| tt | 1.352 | 0.561 |
| ss, -40 C, 1.14 V | 47.06 | 0.333 |

Both columns are from the cells before the change in note monitor-idle-leakage-hot. The old window at tt also held the last leakage transient after the active period, which decays over tens of nanoseconds.

Runs: the power deck at ss, -40 C, 1.14 V with the current of each 0.5 ns of both periods; the input stage alone at tt, ss at both temperature ends, and ff at both temperature ends, falling edge; the whole bench at tt and at ss, -40 C, 1.14 V with each window.
