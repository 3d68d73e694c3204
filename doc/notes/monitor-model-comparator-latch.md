# monitor model: comparator thresholds read from q moved with the length of each pass

The comparator bisection decided each pass by q just before the stop. The SR stage starts each pass balanced near mid-rail, and close to the threshold it had not settled 0.45 ns after the edge, so the short passes that keep the deck within its CPU budget read thresholds 0.12 ps away from those of 0.95 ns passes.

Each pass is now decided by the latch itself: q turns high when s falls below sb, and the sign of their difference at the stop is settled long before q. Passes of 0.45 ns and 0.9 ns then give the same thresholds to 0.001 ps at every code, within 0.09 ps of the long passes read from q.

Runs: comparator deck at tt, reading q with passes of 0.6 and 0.95 ns, and reading the latch with passes of 0.45 and 0.9 ns.
