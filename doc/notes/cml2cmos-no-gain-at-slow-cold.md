# cml2cmos: self-biased first stage has no gain at slow and cold

The three-inverter converter (a self-biased inverter, AC-coupled from inn, and two inverters) passed the divider bench at every corner with a 0.35 V drive. Driven by the drawn cmldiv2 at ss, -40 C and 1.14 V, the converter output stayed below 0.45 V at a 3.0 to 3.4 GHz tank frequency and the divider gave no feedback clock. With bench pulses at the same corner it failed at 1.9 GHz with 0.25 V of swing and at 1.6 GHz with 0.2 V.

The cmldiv2 output swings only about 0.22 V there. The self-biased inverter rests at about 0.57 V, where both of its devices are barely above threshold, and its gain at 1.6 GHz was 1.7.

The first stage is now a push-pull pair whose NMOS is a 3x mirror of the ibias diode (60 uA at every corner) and whose PMOS is self-biased through rppd, with both gates AC-coupled from inn. It drives an AC-coupled self-biased inverter and a buffer, still 7 MOSFETs. With 0.2 V pulses at slow and cold it divides to 1.9 GHz, and the whole divider with cmldiv2 divides by 32 up to a 3.5 GHz tank frequency at that corner. The bench drive was lowered to 0.3 V through 2.7k to match cmldiv2 more closely. The input load on inn rose from 18 fF to 31 fF, and the dummy on inp follows it.

Runs: explore/fx_base32/full.sp (self-biased) and explore/fx_f5c/full.sp (push-pull), ss at -40 C and 1.14 V.
