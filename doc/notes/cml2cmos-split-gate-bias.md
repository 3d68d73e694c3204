# cml2cmos: separately biased NMOS and PMOS gates skew the duty cycle

A push-pull first stage was tried with the NMOS gate AC-coupled and biased from the ibias diode, and the PMOS gate AC-coupled and self-biased from the output through rppd, followed directly by one inverter. It divided correctly but the converter output had a duty cycle of 55% at tt and 62% at ss.

The quiescent output of that stage sits at vdd minus the PMOS gate-source voltage at the mirrored current, which does not track the threshold of the next inverter across corners. A self-biased inverter sits at its own threshold, and the inverters after it share its p/n ratio, so its crossings stay centred (50.2% at tt, 50.6% at ss, 49.9% at ff in the same run).

The self-biased inverter was used first. When it later proved too weak at slow and cold (see cml2cmos-no-gain-at-slow-cold), the push-pull stage came back with an AC coupling into a self-biased inverter behind it, which recentres the swing on that inverter's threshold and removes the skew.

Run: explore/ss/chain.sp (c2cl against c2cs), ss and tt, 1.6 GHz.
