# moncal: comparator codes that took the path's latency ran out down the line

The first sequencer nulled each comparator with its own code first and finished with the trim of the cell ahead. The code then took up the latency mismatch of the whole path to its taps, and the branch cell's trim moved by less than one code step. Because that trim is the only knob ahead of every later line, the later comparators inherited the full latency and added their own, so the mismatch grew along the line. On tables with trim bits in exact binary ratios, where every cell at trim 8 is 0.28 to 0.37 ps faster on its signal path than on its reference path, k1 to k5 needed codes 6 and 7 and k6 ran out of code (failure flag, element 50). This is the failure of design review finding 2, and code-first nulling does not cure it.

Each null now steps the trim of the cell or cells ahead first, and the comparator's own code takes a step only where those trims run out or would move more than four steps from mid-scale. The trims then carry the path's latency, and a later comparator inherits at most the two fine cells and the comparator offset of the null before it. The four-step zone leaves each trim room for the matches of steps 2 and 3.

Runs: case_cal_typical on the typical tables and on the same tables with binary trim bits, before and after the change; case_cal_typical on eight copies of the typical tables with random per-cell latency (0.35 step rms), comparator offset (0.5 step rms), load (2 %) and trim (3 %) errors, which all completed after the change with the worst threshold 0.19 to 0.53 step from ideal. The random copies are model runs only and are not kept as cases.
