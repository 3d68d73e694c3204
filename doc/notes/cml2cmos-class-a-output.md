# cml2cmos: current-mode output stage too slow at 1.6 GHz

The first converter was an NMOS pair on a 40 uA tail with a PMOS diode load, a 4x PMOS mirror into an 80 uA NMOS sink, and one inverter. At 1.6 GHz the mirror node and the output node slewed as triangles, the inverter output stayed between 0.75 V and 1.2 V, and the TSPC stage never toggled.

A class-A stage slews its node at I/C only. With about 30 fF on the output node (mirror drain, sink drain and inverter gate with its Miller part), 50 ps edges would need several hundred microamperes. The input levels near vdd also leave the pair's tail at about 0.45 V, so the output of a plain mirror load cannot fall low enough for an inverter.

The converter was changed to an AC-coupled self-biased inverter followed by CMOS inverters, which draw current only on the edges.

Run: explore/tt/chain.sp (c2cz subcircuit), tt, 1.6 GHz.
