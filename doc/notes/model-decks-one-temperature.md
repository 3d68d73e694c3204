# model bench: temperature lost at each reset

The oscillator deck runs all its bands and temperatures in one ngspice session and issues `reset` before every run, because the coil's coupled inductors otherwise start a second transient from a stale state. `reset` reloads the circuit with the header's `.temp`, so an `option temp` set before it was lost, and all 31 runs of the first fit at typical ran at 27 C. The window deck did the same, which made its thresholds identical at the three temperatures.

Each run now sets its temperature after the reset, and the bench reads every "Doing analysis at TEMP" line of the oscillator, pump and window logs and fails unless each temperature appears exactly as often as its runs.

Runs: the model bench at typical with --fit-only, whose logs showed 31 analyses at 27 C and none at -40 or 125 C.
