# bank: finger-by-finger extraction doubles the oscillator benches' run time

Magic writes the bank's extraction with one MOSFET a finger and one cap_cmim a unit. It lists 169 MOSFETs and 70 cap_cmim units where the schematic has 20 MOSFET instances with ng and m and 14 cap_cmim instances. Every switch of w=8u and ng=4 becomes four devices of w=2u (bit 4 alone has 128), and the varactors become 34 single fingers. With that netlist in place of the schematic bank, the vco bench at tt and -40 C took 642 s of CPU time against about 5.5 minutes on the schematic. The pump, model and loop benches also hold the bank and slowed down in the same way, which put the sign-off at risk of its 180 CPU-minute budget.

## Fix

`make bank-extracted` (after `make layout`) extracts the bank with Magic and runs tools/merge_fingers.py on it, which writes build/extracted/bank.merged.spice. The bank's `extracted` entry in signoff/bank.toml and signoff/diavern.toml names that file, so every bench that holds the bank simulates the merged netlist. Signoff still matches it against the schematic and compares its capacitance with Magic's.

Only exactly parallel elements are merged:

| Element | Merged when | Merged instance |
|---|---|---|
| MOSFET (sg13_lv, sg13_hv) | same model, gate and bulk, the same pair of drain and source nets in either order, and every other parameter equal | m is the count, and each junction's area and perimeter is the mean over the fingers after each finger's drain and source are turned to match the first finger |
| cap_cmim | same top plate, same bottom plate, same w and l | m is the count |
| wiring capacitor | same two nets in either order | values summed |

Resistors (the rppd segments and Magic's ties of floating nets) and every other line are copied unchanged. The script checks that the transistor count (m summed), the cap_cmim count and the total wiring capacitance are the same before and after, and it fails on any line it cannot read.

Two cases are kept apart on purpose. The kit's MOSFET subcircuits compute their own junction areas for a device written with as=0, and Magic writes as=0 on fingers whose shared diffusion it has counted on a neighbour. Such a finger is merged only where its drain, source and bulk are one net, as on the varactors, because its junctions then carry no current. The bank has no other finger with as=0. The plates of a cap_cmim are never exchanged, because the kit places its series resistor on the top plate, so CFA and CFB (crossed for symmetry) stay two instances.

The merged netlist has 20 MOSFETs, 16 cap_cmim lines (the 14 of the schematic and two groups of shorted dummy units on outp and outn) and the same 629 wiring capacitors, which total 818 fF. Note that a merged instance draws one mismatch sample for all its fingers, as the schematic's instances with m do.

## Results

Bank step departure from `signoff run signoff/bank.toml`, before and after the change:

| Corner | Temperature | Finger by finger (LSB) | Merged (LSB) |
|---|---|---|---|
| tt | -40 C | 0.278706 | 0.278706 |
| tt | 125 C | 0.277852 | 0.277852 |
| ss | -40 C | 0.257986 | 0.257986 |
| ss | 125 C | 0.257288 | 0.257288 |
| ff | -40 C | 0.303748 | 0.303748 |
| ff | 125 C | 0.302660 | 0.302660 |

The sign-off of signoff/bank.toml ends SIGNOFF PASS with the merged netlist, and its bank bench takes 1 s of CPU time a run instead of 4 s.

Oscillator bench (benches/vco.py) at tt, -40 C and 1.2 V, with the same cells and only the bank's netlist exchanged:

| Figure | Finger by finger | Merged |
|---|---|---|
| fmin | 2.87164 GHz | 2.87164 GHz |
| fmax | 3.42466 GHz | 3.42466 GHz |
| smallest band overlap | 22.8109 MHz | 22.8109 MHz |
| kvco low, mid, high | 72.0195, 94.2612, 72.9721 MHz/V | 72.0195, 94.2612, 72.9721 MHz/V |
| swing min, max | 0.367812, 0.404319 V | 0.367812, 0.404319 V |
| startup margin | 3.88617 | 3.88617 |
| divider miscounts, unsaturated cmldiv2 | 0, 0 | 0, 0 |
| output duty cycle | 50.7514 % | 50.7514 % |
| landing margin | 298.681 mV | 298.681 mV |
| vctrl capacitance | 253.677 fF | 253.677 fF |
| CPU time | 642 s | 345 s |

Every other figure the bench prints is also the same to six digits. The operating points differ from the tenth digit on, which is solver rounding.
