# vco: a 4 mA tail swings the tank past 0.5 V

The first core, a 20 um cross-coupled pair with a 40:1 tail mirror (3.8 mA), swung each tank node by 0.7 to 0.8 V peak about vdd at typical. The tank's parallel resistance is set mostly by the coil: about 540 ohm differential at 3.5 GHz, falling to about 280 ohm at the lowest band at 125 C. In the current-limited regime the single-ended peak is about I·Rp/π, so 4 mA gives about 0.6 V at typical and more at ff, -40 C, where the coil's Q is 12 and the V/R tail current is 17% high.

The mirror ratio was cut to 21 (2.1 mA at typical). The largest swing is now 0.47 V at ff, -40 C, code 0, and the oscillator draws 2.5 mW instead of the planned 4.8 mW.

Shown by the raw core deck osc1.sp at tt and by the vco bench deck vco.sp at ff, -40 C (0.51 V with a ratio of 22).
