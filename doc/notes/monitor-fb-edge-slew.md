# monitor: the feedback edge reaches the monitor slower than the reference edge

Calibrated by moncal on the tables measured in place and judged on transistors at tt, the monitor's thresholds sit about one step below their ideal places across the whole span (k1 at +13.91 steps, k8 at +0.14, k9 at -1.99, k16 at -15.58), so the span error is 2.15 steps against the 1.5 of row monitor_accuracy. The calibrated model and the transistors agree on every path inside the monitor to within about 0.1 step apart from that shift: the skew that each comparator's path adds in operation, measured on the real input paths, exceeds the model's by 0.64 to 1.09 steps, 0.95 on average.

The shift comes from the two edges at the monitor's inputs. The divider stage's output rises in 208 ps (20 to 80%), the reference into its edge buffer in 91 ps, and the two-inverter edge buffers do not make up the difference: at their outputs, where the true edge difference is defined, the feedback edge rises in 24.5 ps and the reference edge in 15.4 ps. The input stage's first gates switch 3.48 ps (1.17 steps) later on the slower edge. Calibration cannot see this, because with cal high both paths come from the reference edge.

## Attempts

| Attempt | Input stage skew on the real paths (ps) |
|---|---|
| as drawn | 3.48 |
| moninbuf input gates with their NMOS stacks twice as wide | 3.53 |
| moninbuf input gates with their PMOS twice as wide | 3.29 |
| both | 3.44 |
| two edge buffers in series on each path, so four inverters regenerate each edge | 0.30 |

Resizing the input gates of moninbuf does nothing, because any first gate that sees the two edges turns their difference in shape into a difference in time. With two edge buffers in series, the edges at the last buffer's outputs rise in 14.1 and 14.3 ps, and the input stage's skew falls to 0.30 ps (0.10 step). The fix therefore belongs in the edge buffer (four inverters, or a first stage that regenerates the divider's slow edge) or in the divider stage's output, which are outside the monitor. The same difference of edges enters the PFD.

The edge buffer has since been redrawn with four inverters (note edgebuf-slow-divider-edge). With it, both edges leave the buffers in 15.3 ps and the input stage's skew on the real paths is 0.22 ps at tt (first pair of the case bench's run).

Runs: the monitor bench at tt with the two-inverter edge buffer (build/h-montr/tt1), the input stage alone on the real paths with each variant, tt (build/h-montr/inbuf), and the case bench at tt with the four-inverter edge buffer (build/h-montr/cases_tt).
