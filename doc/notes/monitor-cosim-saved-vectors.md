# monitor co-simulation: every node saved

ngspice keeps every node voltage at every time point unless told otherwise. The smoke run of the co-simulation (build/h-cosim/smoke, seven reference cycles at a 5 ps step limit, 14,523 time points in all) had grown to 1.16 GB after about five cycles, so a whole calibration of 700 to 800 cycles would have needed well over 100 GB.

The deck now saves the stop flag alone (save finished). The codes and the comparator bits come from the wrapper's own log, so nothing is lost. The full calibration run (build/h-cosim/full) then held 170 MB after its first cycle and 171 MB after 18 cycles.
