# monitor: idle power over its limit at ff, 125 °C, 1.14 V

At the fast and hot crossing the idle monitor drew 10.23 µW against the 10 µW of row monitor_idle, with every input stage gated and the line at rest. Nothing switches in idle, so the figure is subthreshold leakage, and it grows about tenfold from 27 to 125 °C at ff.

The tap pull-ups (M3 and M17 in moncell_fine and moncell_coarse, one per tap on both lines) are the widest devices that sit off in idle with the full supply across them. They were 4 µm by 0.13 µm. Each is now 3.4 µm by 0.15 µm, which keeps about the same gate area and so the same load on the node before it, and moves the device off the minimum length where drain-induced barrier lowering raises its leakage most. The reset devices and the input path are unchanged.

| Run (monitor bench, schematic) | Idle power (µW) | Step (ps) |
|---|---|---|
| ff, 125 °C, 1.14 V, before | 10.23 | - |
| ff, 125 °C, 1.14 V, after | 6.433 | 2.07 |
| tt, after | 0.561 | 2.889 |
| ss, -40 °C, 1.14 V, after | 0.333 | 4.242 |

The last committed sign-off run gave a step of 2.797 ps at tt before this change and the change of the fine trims, and no run separates the two. The stretch row's 3 ps still holds at every corner (2.905 ps at ss, the largest). Leakage was not broken down device by device in a recorded run.
