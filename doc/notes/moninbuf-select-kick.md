# moninbuf: the select pass made the signal path 3 steps late

With one edge on both inputs and cal low, sig_out rose 8.4 ps after ref_out, which put every threshold of the monitor about 2.6 steps off. The fb pass transistor has calb on its gate, and its channel charge pulls calb down during the edge. calb came from a small inverter and sagged, while the matching pass on the reference path has its gate on vdd.

The calb inverter now has a 16 µm PMOS, which holds calb within a few millivolts, and its NMOS is long so that its channel decouples cal when cal is high. The skew with one edge on both inputs is 0.07 step at tt, and the difference between the measuring and calibrating paths is 0.10 step.

Run: monitor tap deck and an input stage deck with one edge on both inputs, tt.
