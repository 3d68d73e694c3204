# bank: layout against the kit's generators and decks

The bank is drawn by layout/bank.tcl from Magic's device generators. Four things in the first runs failed DRC or LVS, each from the kit rather than the circuit.

| Failure | Cause | Fix |
|---|---|---|
| LVS found no rppd | Magic writes rppd without EXTBlock (111/0), so the resistors read back as poly | layout/extblock.py adds EXTBlock 0.18 um around each resistor's poly in the GDS (make layout) |
| M2.d on every switch | the generator puts a separate Metal2 pad of 0.06 um² on each gate contact | the four pads of a switch are joined by one Metal2 bar |
| M2.d, M3.d, M4.d on via stacks and resistor heads | a 0.3 um pad and the generator's resistor head are under 0.144 um² | via pads of 0.4 um and a 0.36 x 0.45 um Metal2 pad on every resistor head |
| M1.d on the varactors' lower gate contacts | single gate pads under the minimum area | gates are contacted on the upper side only (botc 0) |

The 2 pF coupling capacitors are beyond the generator's 30 um limit, so the script draws them with the generator's own layers and enclosures. Their top plates are on the tank, so that each joins the tank's TopMetal1 rail directly, and the bottom plate with its substrate capacitance is on vlp or vln (the schematic follows). The 100 kOhm and 80 kOhm rppd are drawn as 6 and 10 straight segments in series, which LVS merges, so the extra contact heads make the drawn resistors about 1% (100 kOhm) and 2% (80 kOhm) higher than the schematic's single devices.

Shown by signoff run signoff/bank.toml --only drc,lvs after each change.
