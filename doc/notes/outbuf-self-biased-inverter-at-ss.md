# outbuf: self-biased inverter converter fails at ss

The first converter AC-coupled the CML buffer into a self-biased inverter (rppd feedback) followed by two inverters. At typical its output duty cycle was 62%, and at ss, -40 C it did not toggle. At ss, -40 C both thresholds are near 0.52 V against a switching point of 0.57 V, so a 4 um NMOS biased at that point carries about 16 uA, and the inverter's gain at 3.2 GHz was near 1.

A differential to single-ended stage (NMOS pair with a 500 uA tail and a small PMOS mirror) now follows the CML buffer. Its output slews over most of the supply, so the self-biased inverter after it is driven hard and only centres the threshold. The duty cycle is 50.2 to 51.3% at every corner and temperature end.

Shown by the output buffer deck ob.sp at ss, -40 C and 125 C.
