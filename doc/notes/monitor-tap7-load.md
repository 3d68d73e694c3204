# monitor: tap 7 carried a lighter load than the other coarse taps

With c8 held at difference off, the thresholds of fine line 8 sat 0.2 step away from the line through the others, and the untrimmed INL at tt was 0.13 step. c8 exists only to load tap 7 like the other taps, but with its switched load off its first inverter sees a lighter internal node, so its input capacitance differs from that of the coarse cells that follow the other taps.

c8 now runs with its difference on, like c1 to c7, and the untrimmed INL at tt is 0.05 step. Its output drives nothing, so its difference and trim have no effect on a reading.

Run: monitor tap deck, tt.
