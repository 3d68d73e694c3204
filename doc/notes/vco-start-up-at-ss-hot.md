# vco: no start-up at ss, 125 C, code 31

With a 32 um cross-coupled pair the oscillation decayed at ss, 125 C, in the lowest band (code 31, 2.75 GHz). The tank there is at its lossiest (coil Q about 8.7 at 2.75 GHz, all switches on), the V/R tail gives 15% less current, and a 32 um pair at about 0.9 mA each runs in moderate inversion with a gm/Id near 8. An AC check of the tank admittance at the operating point gave a start-up margin (negative conductance of the pair over the tank loss) of 0.92.

The pair was widened to 128 um (64 fingers), which moves it toward weak inversion. The margin is now 1.33 at ss, 125 C, code 31 and 2.1 at typical. The extra pair capacitance was taken out of the fixed cap_cmim of the bank.

Shown by the vco bench deck vco.sp at ss, 125 C (codes 0 and 31) and the tank admittance deck ac.sp at the same corner.
