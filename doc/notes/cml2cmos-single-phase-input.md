# cml2cmos: one phase and a beta-multiplier bias miss the clock at slow and cold

The first-cut converter took only inn, AC-coupled into a push-pull stage whose NMOS mirrored ibias, followed by a self-biased inverter and a buffer. Its 31 fF input (with a matching dummy on inp) loaded cmldiv2, it saw half the differential swing, and its bias came from the beta multiplier, which gives its lowest current at slow and cold. Driven by the drawn cmldiv2 on the real tank at ss, -40 C and 1.14 V, its output swung from 0.21 to 0.87 V, the first tspc2 divided by 3, and the feedback divided by 48.

The converter is now an NMOS pair with both phases on its gates (4 um, about 10 fF on each cmldiv2 output), a tail of ten units mirrored from ibias (200 uA from the V/R branch's 20 uA), and a small PMOS mirror. Its output swings from the tail node to near vdd and is AC-coupled into a self-biased inverter, which recentres it on the inverter's threshold, and a buffer. The inverters are 4 um and 2 um: at 2 um and 1 um the self-biased stage lost its swing above 1.9 GHz at ss, -40 C (0.30 to 0.82 V at 2.0 GHz) and the first tspc2 divided by 3.

| Case | clk2 at 1.6 GHz | toggle limit of the first tspc2 |
|---|---|---|
| ss, -40 C, 1.14 V | -0.04 to 1.19 V | 2.2 GHz |
| ss, 125 C, 1.14 V | -0.02 to 1.17 V | 2.4 GHz |
| tt, 27 C, 1.2 V | -0.02 to 1.24 V | 2.4 GHz |

The toggle search tops out at 2.4 GHz. M20 in the bias block is unchanged: 17.5 uA at ss, -40 C and 24.4 uA at ff, -40 C reach the converter.

Runs: the toggle deck (sine drive through 240 ohm into cmldiv2, converter and two tspc2 stages) at ss, -40 C and 125 C, for the 2 um and 4 um inverters and three tail and pair sizes; benches/divider.py at ss, -40 C, 1.14 V, ss, tt and ff.
