# moninbuf: the calibration pass hung on the cal pin

With cal driven by sg13g2_buf_1, as the synthesised logic drives it, the input stage's signal path was 4.4 to 6.2 ps slower in calibration than in run, while an ideal source on cal gave -0.07 ps. Feedforward calibration nulls every threshold on the calibration path, so in run every threshold sat about 1.5 steps off.

In calibration moninbuf passes rn to sn through XM10 and rn to dn through XM11. XM11's gate is on vdd. XM10's gate was the cal pin, held only by the logic's output cell. The falling edge on sn kicks that gate through its capacitance and pulls cal down by about 31 mV at every edge, which slows the signal path alone. The run pass XM9 met the same kick on calb and had been mended with the 16 µm PMOS of the calb inverter (moninbuf-select-kick.md), but the calibration pass was left on the pin. The monitor bench hid this, because it drove cal and en from ideal sources.

XM10's gate now comes from a local inverter of calb (XM19, XM20), sized as the calb inverter, so both pass gates are held inside the stage and cal only drives the calb inverter. Before the mend, at ss, -40 °C, 1.14 V, switching cal low also put a stray pulse on sig_out 0.42 ns later. None was seen after.

| Corner | calibration / run before (ps) | calibration / run after (ps) | run less calibration after (ps) |
|---|---|---|---|
| tt, 1.2 V, 27 °C | 4.620 / 0.237 | 0.482 / 0.333 | -0.150 |
| ss, 1.14 V, 125 °C | 6.513 / 0.305 | 0.595 / 0.440 | -0.155 |
| ff, 1.26 V, -40 °C | 3.410 / 0.170 | 0.357 / 0.236 | -0.121 |
| ss, 1.14 V, -40 °C | 5.785 / 0.330 | 0.611 / 0.424 | -0.187 |
| ff, 1.14 V, 125 °C | | 0.387 / 0.270 | -0.117 |

The figures are the skew sig_out less ref_out with one edge into both edge buffers, o1 and its loads behind the stage, and cal from sg13g2_buf_1, on the second edge of each mode (the monitor bench's input stage deck, schematic). The cal pin now dips by 8 mV.

On the whole monitor at tt, with cal and en from sg13g2_buf_1 before the mend, the calibrated monitor read the recorded loop edges within 2.02 steps and the span within 2.53 steps, and the new row monitor_mode_skew read -1.48 steps. With the mend, the same bench gave 1.16, 1.70 and -0.050 steps. The rest of that gap was the monitor model's, see monitor-model-load-after-terms.md.

The bench now drives cal and en from sg13g2_buf_1 wherever the monitor is simulated (monitor bench, montables, the co-simulation), and row monitor_mode_skew holds the run less calibration skew to the budget's 0.1 step at every corner.

Runs: benches/monitor.py at tt with the buffer drive before and after the mend, and the input stage deck alone at the five conditions above, by hand outside the sign-off.
