# cml2cmos: two stages lose the swing at slow and cold

With one self-biased inverter and one output inverter, the converter output at ss, -40 C and 1.14 V swung only from 0.23 V to 0.89 V at 1.6 GHz, and the first tspc2 stopped dividing at 1.9 GHz.

At that corner both devices of an inverter biased at mid-supply are barely above threshold, so the first stage has little gain, and a single inverter after it does not restore the rails.

A third stage was added and the input is taken from inn, so the output still follows inp. The toggle search at the same corner then divided up to 2.2 GHz, with a duty cycle of 50.2% at 1.6 GHz.

Runs: explore/ss/chain.sp (c2cs) and explore/tog_ss/tog.sp (c2c3), ss at -40 C and 1.14 V.
