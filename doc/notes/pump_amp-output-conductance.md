# pump_amp: gain limited by the NMOS output mirror

With the output mirror NMOS at 1 um length, the amplifier's open-loop gain was 35 dB, and as a unity follower it left 18 mV per volt of output swing as a systematic offset. In the V/R branch, where the output sits about 0.4 V above the inputs, vr_fb was 10 mV below vwin_lo, so icp was 3% low.

The sg13_lv NMOS has a large drain-induced barrier lowering in weak inversion: at 5 uA its output conductance is 0.6 of the current per volt at 1 um and still 0.26 at 2 um, against 0.07 for a 1 um PMOS. A 4/4 um mirror gave 40 dB, but its pole near 24 MHz then sat inside the crossover of the replica and dump loops. The mirror is now 3/2 um in moderate inversion, with its pole near 60 MHz, and the gain is 36 to 37 dB at every corner.

The remaining error is handled where the amplifier is used. The replica loop includes the gain of the trim stage, so up and dn stay within 0.9% over the window at every corner. In the V/R branch vr_fb sits 7 to 8 mV below vwin_lo at every corner; that is a fixed 2.6% which the length of the V/R resistor takes up (icp is 50.4 uA at tt), so icp·R still tracks the filter resistor.

Runs: open-loop sweep of the amplifier alone (ol.sp), the bias operating point (op.sp) and the loop-gain decks of the pump bench, tt, ss and ff.
