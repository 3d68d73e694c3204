# divider: bench drive and loads hid the slow, cold failure

The divider bench drove cml2cmos with an ideal 0.3 V square wave through 2.7k and biased it with an ideal 20 uA, and its chain deck loaded the last tspc2 with 5 fF where the edge buffer presents 23 to 27 fF. It reported the converter and TSPC chain healthy at every corner while the divider on the real tank divided by 48 at ss, -40 C and 1.14 V.

The bench now builds the tank from the pll level's own instance lines (vco, coil, bank and outbuf), with the bias block and its V/R amplifier, and runs the divider level on it at band 12, with the feedback edge buffer loaded by the pfd and moninbuf inputs and 6 fF for the logic's clock branch. The divider counts from cmldiv2's output to the feedback clock on both feedback edges, so three or four half periods fit in 24 ns. The toggle search drives cmldiv2 itself, because the tank cannot reach 3.8 GHz: sines of the tank amplitude measured in the chain run, in antiphase about vdd, through 240 ohm per side (half the coil's parallel loss resistance at 3.2 GHz), stepped from 1.9 to 2.4 GHz at clk2 in one transient. The window comparators take their bias and thresholds from the bias block, and vctrl is loaded by the filter cell.

The bench took 44 to 60 CPU-seconds at one corner on this machine while other simulations ran. Its --bands option adds the divider on the tank at every band (about 4 CPU-minutes).

Runs: benches/divider.py at tt, ss and ff, at both temperature ends and at the crossings, with and without --bands.
