# bias: CML currents from the beta multiplier spread too far

With the bias cell in the vco bench, ibias_div and ibias_out came from the beta multiplier and ran from 59 uA (ss, -40 C) to 147 uA (ff, 125 C) against 100 uA nominal. At ff, 125 C two clock devices of cmldiv2 sat 22 mV into triode (four at 1.14 V), and at ss, -40 C the outbuf duty cycle was 57.4%, outside 45 to 55%.

Both outputs now mirror the V/R branch, like itail, which moves only 85 to 115 uA over the corners. The vco bench then gives no unsaturated cmldiv2 device at ff, 125 C and an outbuf duty cycle of 51.1% at ss, -40 C.

Runs: vco bench (benches/vco.py) at ss, -40 C and ff, 125 C, schematic, before and after the change.
