# monitor bench: no operating point at ss, -40 C

Every deck that holds the whole monitor started its operating point from 0 V on every node. At tt this already took dynamic gmin stepping (488 iterations, 8 s of the tap deck) and ended with all 16 comparator latches at their metastable point (q and qb at 0.59 V), where they drew 212 uA until the first evaluation. At ss, -40 C and 1.14 V the tap deck sat in gmin stepping for over 20 minutes. Cut down, two fine cells in a chain already needed gmin stepping there, and the line without its comparators failed dynamic gmin, true gmin and source stepping in turn. A line of cells at cold has almost no gain around 0 V, so Newton's first steps from that guess go nowhere.

Once the operating point converged, the transient was still slow at ss, -40 C: 0.1 ns of the monitor alone took 108 s, of which 88 s were matrix factorisation. The switched-load nodes behind open switches see femtoamperes per volt at -40 C, Sparse 1.3 rejects their pivots and reorders, and the new order fills the matrix, so each factorisation took about 1 s.

## Fix

- Every deck with the whole monitor carries a `.nodeset` of the monitor at rest, read from the monitor level: every cell output and both input stage outputs low, and every comparator holding a zero (q low, qb high). The operating point then converges in about 12 iterations with no gmin stepping at tt and at ss, -40 C, and every latch starts in a state it can hold.
- The bench's decks use KLU. The same 0.1 ns then takes 2.2 s at ss, -40 C.

At tt the tap crossings with KLU and with Sparse 1.3 differ by at most 1e-14 s, and every printed figure at tt is unchanged except the two power figures. The active power fell from 1055 to 1012 uW because the latches no longer start metastable. The idle power changed with its window (note monitor-idle-after-slow-reset).

Runs: the tap deck's operating point at ss, -40 C, 1.14 V, with and without the nodesets; chains of 1, 2 and 4 fine cells and 16 comparators alone at that crossing, operating point only; the monitor alone for 0.1 ns there with Sparse 1.3 and with KLU; the tap deck at tt with both solvers; the whole bench at tt before and after, and at ss, -40 C, 1.14 V after.
