# model bench: the oscillator session's operating point at ss, -40 C

With the edge buffer at four inverters and the bank simulated from its extraction, the model bench stopped at ss (1.14 V) in its oscillator session. The session measured the bands at 125 C first and then at -40 C, in one ngspice session whose nodesets came from the operating point at 125 C. Each transient starts after a `reset`, so the -40 C runs started Newton from node voltages 165 degrees away. The first -40 C run's operating point failed gmin stepping and source stepping and went on from a transient operating point, with a swing 40% above that of every other run. The next run (code 0) ended with "trouble with node bias_en", and a later one warned of a singular matrix at the bias block's resistor xr4. No model row had a figure at ss in that run.

Each temperature now runs in a session of its own, which starts with an operating point at that temperature and takes its nodesets from it. The operating points from scratch still need gmin or source stepping, once a temperature, but every transient of the three sessions converges from its nodesets without either. The oscillator step of the model bench took 172 to 180 s at tt, ss and ff, against 174 to 177 s at tt and ff before, so the two extra operating points and deck loads are lost in the machine's spread. The loop bench runs its own temperature alone and is unchanged by this.

At the crossing of ss devices, -40 C and 1.14 V the three sessions also converged, with -40 C as the bench's own temperature. That run then stopped at the bench's 15 minutes in the monitor tables (montables), whose first deck ran for 11 minutes there without finishing.

Runs: the sign-off run of commit f8cc9d4 (model bench at ss, stopped), then the fit of the model bench by hand at ss on the same netlist (all 42 oscillator transients at -40, 27 and 125 C converged), the model bench under `signoff sim` at tt, ss and ff (build/h-model12/model_CORNER) and at ss, -40 C (model_ss_cold).
