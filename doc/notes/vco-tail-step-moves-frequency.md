# vco: a tail step at a band boundary doubles the frequency step

The first band-following tail had four levels, switched by band3 and band4 (19, 22, 25 and 28 units). At ff, -40 C the frequency step from code 7 to code 8 was 39 MHz and from 15 to 16 was 31 MHz, against 19 to 22 MHz elsewhere. With the earlier fixed tail and 128 um pair the same steps were 19 and 18 MHz. The 16% tail step raises the swing by about 5%, and the 384 um pair's capacitance depends on the swing strongly enough to pull the tank down by about 20 MHz. The overlap of those bands fell to 10 MHz and the landing margin to 97 mV.

The tail now follows every bit of the code. Five binary segments of 0.6/0.5 um fingers (1, 2, 4, 8 and 16 fingers) add about 0.27 unit a code to the 19 units of the base, each through a switch on its band bit, so the current rises by 1.2% at every step. The pull from the swing is then spread evenly over the steps, about 1 to 2 MHz each. At the major carries the bank's own loss changes, so the steps from 7 to 8 and 15 to 16 come out small (13 and 9 MHz at ff, -40 C) rather than large, which only widens the overlap.

Shown by the single-band decks st.sp at ff, -40 C (codes 6 to 9, 15 and 16, with the fixed, four-level and binary tails) and by the vco bench deck vco.sp at ff, -40 C with the four-level tail and at every corner with the binary one.
