# pump: replica at one tenth of the main branch matched poorly

With the replica branch at 1/10 of the main sources, the mismatch sample with seed 7 at typical gave up 5% below dn over the whole window. The replica NMOS (32/0.8 um) was 1.8 mV weaker than the main one and the replica's fixed PMOS 1.3 mV stronger, and the amplifier sets the main up current from the replica alone, so both errors add.

The replica was raised to 0.4 of the main branch (m=4 on its sources and switches), at the cost of 150 uA more supply current. With the output stage on the dump node as well, the same sample now gives 1.9% and a static phase error of 2.6 ps, and the 16 samples at typical give at most 3.1% and a static phase error between -12 and +13 ps.

Run: DC sweep of the pump bench (dc.sp) and the device threshold shifts printed with show, tt, seed 7.
