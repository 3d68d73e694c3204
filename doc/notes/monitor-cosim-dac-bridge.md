# monitor co-simulation: one dac_bridge for every code pin crashed ngspice

The first deck drove the monitor's 319 code pins and the stop flag from one dac_bridge instance with 320 ports. ngspice 45 then stopped with a segmentation fault, sometimes while setting up the circuit and sometimes after the run had reached its end. gdb showed the fault inside calloc, so the heap had been corrupted earlier. Neither KLU nor the monitor was the cause, because a bare deck without KLU, holding only the wrapper, the clock source, resistors on q and the bridges, failed in the same way.

On the bare deck the bridges were then split into instances of equal size. Instances of 16, 32, 64, 128 and 150 ports ran. With 200 ports ngspice stopped with "realloc: can't allocate -2147483648 bytes", and with 256 or more it crashed.

The deck now gives every element its own bridge (cal, the stop flag, 45 cells of six pins and 16 comparators of three pins). A smoke run of two calibration cycles on the transistor monitor (build/h-cosim/smoke) then ran to its cycle limit and wrote its codes.
