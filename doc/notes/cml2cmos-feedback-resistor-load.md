# cml2cmos: end capacitance of the feedback resistor slows the first stage

As first drawn, the converter had a 100k rppd feedback resistor (0.5 um by 190 um) across a first stage of 1 um NMOS and 2 um PMOS. The divider bench at ss gave tspc_toggle_max_ghz = 1.9, with no margin, and the duty cycle fell to 41% at 1.9 GHz.

The rppd model puts about 9 fF on each end of such a resistor, and one end is the first stage output. That stage then swung only from 0.38 V to 0.8 V at 2 GHz, which an ideal resistor of the same value had not shown.

Shortening the resistor alone to about 50k (95 um) reached 2.2 GHz at ss but still failed at 1.9 GHz at ss, -40 C and 1.14 V. So the first stage was also doubled to 2 um and 4 um, the coupling capacitor raised to 108 fF, and the later stages set to 1/2 um and 1.2/2.4 um. The bench then gave 2.4 GHz at ss and 2.0 GHz at ss, -40 C and 1.14 V. Biasing the first stage from a replica inverter instead of its own output was also tried and rejected, because the replica's threshold offset gave a duty cycle of 42% at ss.

Runs: benches/divider.py at ss (toggle.sp), and explore/tog2_a, tog2_b, tog2_gc and tog2_l (tog.sp) at ss and at ss, -40 C and 1.14 V.
