# model bench: the oscillator session took most of the run

Each of the 31 oscillator transients grew from a 50 mV kick for about 4.5 ns before its frequency read within 1 MHz, and the odd codes of the sweep waited 2.5 ns for bit 0 to settle (note model-sweep-bit-settling). The session took 180 to 325 s of a model bench that ran 5.5 to 9 CPU-minutes a corner.

Every run now starts from the operating point of code 0, given as a nodeset, with the tank kicked by .ic to about the swing it settles to. The next kick is the last one scaled by the square of the swing reached over the swing given, so each run is read after 1.25 ns. Every code of the sweep runs from its own operating point at vpre, and no bit switches inside a run. A frequency is read only where the swing holds at least half of its value after the kick (model_fit.swing_held), and the mean frequency is taken over whole periods, which removes a bias of up to 0.5 MHz from an offset between rising and falling crossings.

| Run (model bench, schematic) | Oscillator (s) | Whole bench, CPU (s) | Band fit error (MHz) | search_code_error | ramp_lol_flags |
|---|---|---|---|---|---|
| tt, before (Verilator) | 180 to 325 | 531 (wall, loaded machine) | 1.56 | 0 | 0 |
| tt, after | 122 | 318 | 0.89 | 0 | 0 |
| ff, after | 126 | 322 | 1.37 | 0 | 0 |

The PFD deck (22 to 26 s) and the monitor tables (85 s) are unchanged.
