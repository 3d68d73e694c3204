# moncmp: offset trim with PMOS loads had almost no range

The first comparator trimmed its offset with PMOS capacitors on the latch nodes. Over the whole 3-bit code the threshold moved by less than 1.5 ps, against the 2 steps (about 6 ps) needed. A PMOS capacitor on a falling node only inverts below vdd − |Vtp|, and the latch has decided before its nodes fall that far.

The trim loads are now NMOS capacitors, which are inverted over the upper part of the swing, each on a node switched to vss by its code bit. Code 0 and code 7 move the threshold by about +2.1 and −1.6 steps at tt.

Run: comparator offset deck with codes 0, 4 and 7, tt.
