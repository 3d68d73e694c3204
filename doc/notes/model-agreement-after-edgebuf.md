# model bench: agreement with the transistor loop after the edge buffer change

After the edge buffer gained two inverters and the bank became its extraction, the largest difference between the model's and the transistor loop's phase-error trajectories after the same step rose from 16.9% to 21.7% of the initial error at tt (18.9% at ss, 19.1% at ff), against the 20% of row model_agreement. The loop itself locks at every corner with at least 53 degrees of margin. The model's edge buffer delays are fitted from block measurements, but the fit of the oscillator and the PFD's sampling lag were not revisited for the new buffer, so the cause is open.

Runs: the loop bench in the sign-off run of commit f8cc9d4.
