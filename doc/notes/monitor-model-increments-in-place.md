# monitor model: increments measured on different cells of the line were off by up to 1 ps

The first table deck measured every increment in one transient of the whole monitor, giving each fine line and each coarse cell a different setting and comparing cells at different places. The coarse trim bits came out as 1.39, 1.96, 3.28 and 4.03 ps, far from binary, and the trim-7 check missed by 3.4 ps. A cell's delay also depends on its place (the offset cells run 1.1 to 1.7 ps slower than c1 to c7 in the same setting) and on its neighbours: a cell with a load on a path slows the edge it passes on, adding about 0.3 ps to the next cell, and drags its own input edge, moving a sibling on the same tap by up to 0.4 ps.

The whole monitor is now simulated once with every cell at difference off and trim 8, which gives each cell's own delays in place. The increments come from a separate deck of short chains, a driving cell feeding two cells under test as a tap does, each followed by the next cell, so that an increment carries its effect on the next cell. The load settings sit beside each other on one driver, so the drag of each load on the shared input is matched by the other. The fine trim bits now read 0.52, 1.01, 2.28 and 4.64 ps at tt, and trim 7 adds up within 0.17 ps.

Runs: in-place deck with mixed settings and the chain deck, tt.
