# moncell: the falling edge did not cross the line within a half period

With 1 µm reset devices (the PMOS of the first inverter and the NMOS of the second), the falling edge took over 6 ns to reach the last taps at ss and 125 °C. The next rising edge comes 5 ns after the falling one, so the line and the comparators would not have been reset before it. The slow edges also drew about 1.1 mA of short-circuit current while they crawled along the line.

Both reset devices are now 3 µm wide. The last tap falls 3.1 ns after the input at ss, and the monitor bench fails when the line does not reset within a half period.

Run: monitor power deck, ss.
