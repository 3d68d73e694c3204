# edgebuf: a slow divider edge left the feedback edge slower than the reference edge

The feedback edge leaves the last tspc2 stage with a 20 to 80% rise of 208 ps at tt, where the reference from its 50 ohm source rises in 91 ps. The two-inverter edge buffer did not regenerate the difference: at its output, where the true edge difference is defined, the feedback edge rose in 24.5 ps and the reference edge in 15.4 ps. Every gate after the buffers that sees both edges turns that difference in shape into one in time, and the monitor's input stage switched 3.48 ps (1.17 steps) later on the feedback edge. Calibration cannot see it, because with cal high both monitor paths come from the reference edge. The calibrated monitor therefore read about one step low across its whole span (doc/notes/monitor-fb-edge-slew.md).

The buffer now has four inverters, tapered by two from a small first stage (3u and 1.25u), so that the divider sees a third of the load it saw before and the edge is regenerated twice more. Both paths keep the same buffer, and its output stage is unchanged.

| Corner | Rise at the buffer outputs, ref and fb (ps), before | After | Input stage skew (ps), before | After |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 15.4, 24.5 | 15.3, 14.9 | 3.48 | 0.16 |
| ss, 125 C, 1.14 V | 19.0, 33.9 | 20.4, 20.7 | 4.98 | 0.31 |
| ff, -40 C, 1.26 V | 13.2, 18.0 | 11.6, 11.8 | 1.90 | 0.22 |

Runs: the monitor's input stage on the real paths (ref from 50 ohm with a 150 ps edge, fb from a tspc2 stage clocked through 4 kohm, each buffer loaded with 6 fF, moninbuf and its first cell), schematic, one deck per corner with both buffers side by side.
