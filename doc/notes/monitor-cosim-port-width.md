# monitor co-simulation: ivlng ports wider than 32 bits

ngspice's Icarus shim (ivlng) keeps the value of each port of the top Verilog module in one 32-bit word. A port wider than that is passed on garbled. A probe module with a 40-bit output port, whose bit n was set on clock edge n and whose top byte held 0xA5, showed the change of bit 0 on the node listed for bit 32 and that of bit 3 on the node for bit 35. The nodes for bits 0 to 2 never rose, and neither did the top byte's ones. The same probe with the word cut into a 32-bit and an 8-bit port put every bit on its own node at the expected edge.

The wrapper benches/cosim/moncal_cosim.sv therefore puts moncal's cal, sel, trim and off onto 319 pins in the order of the monitor's ports and cuts them into ten ports of at most 32 bits (pins_0 to pins_9). The deck lists the d_cosim outputs in the same order, most significant bit of each port first. tests/test_monitor_cosim.py checks the pin order against spice/monitor.spice and the pins that the wrapper drives after reset in Icarus.

The probes are build/h-cosim/probe/wide40.cir (one 40-bit port) and wide.cir (a 32-bit and an 8-bit port).
