# model bench: the oscillator session's operating point at ss, -40 C

With the edge buffer at four inverters and the bank simulated from its extraction, the model bench stopped at ss (1.14 V) in its oscillator session. The session measures the bands at 125 C first and then at -40 C, each transient after a reset from the nodesets of the 125 C operating point, and the first -40 C operating point failed gmin stepping and source stepping ("trouble with node bias_en", and a singular matrix at the bias block's resistor xr4). The same -40 C transient run alone in a fresh session converges by source stepping. No model row has a figure at ss in that run.

Not yet fixed. The likely remedies are nodesets taken at each temperature, or the -40 C measurements run in a session of their own. Runs: the sign-off run of commit f8cc9d4 (model bench at ss), and the -40 C part of its oscillator deck alone.
