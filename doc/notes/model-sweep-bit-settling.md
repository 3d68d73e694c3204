# model bench: odd codes of the sweep read before bit 0 had settled

The 32-code sweep runs the codes in pairs: the even code from the operating point, then bit 0 is set in the same transient and the odd code is read. Bit 0 was given 0.5 ns to settle. At typical the sweep then put code 13 at 3213.8 MHz, where the same code started from its own operating point runs at 3207.5 to 3208.1 MHz and the loop deck's free-running feedback gives 3208.3 MHz. The model of the loop bench started 5.5 MHz fast, its phase step fell to -181 ps against -131 ps on transistors, and step_error_pct was 36%. The same error made the search, which ties on 1024-cycle counts within 3 MHz, disagree with the sweep's nearest code.

Read 0.6 ns after the switch, code 13 was 2.4 MHz high, 1.0 MHz high at 1.8 ns and 0.4 MHz high at 4.8 ns. The odd code is now read 2.5 ns after the switch, and the even one from 5.0 ns, where both sit within about 0.7 MHz of the free-running value at 20 ns. A pair costs 8.9 ns of transient against 10.4 ns for two runs from the operating point.

With code 13 set to the loop deck's 3208.3 MHz by hand, the same comparison gave 17.5%.

Runs: the loop bench at tt, the oscillator deck for code 13 alone from its operating point and after the switch from code 12, and the pll deck free-running with the preset and with vctrl forced through 10 ohm.
