# pump: plain follower cannot hold the dump node

As first drawn, the dump node was held by a pump_amp wired as a unity follower. At rest the up current flows into dump and the dn current out of it, so dump sees the output conductance of both sources, about 300 uS. Against that load the amplifier's loop gain at DC was only 1 to 4, and its output could deliver at most its 10 uA tail. Any difference between up and dn therefore moved dump away from vctrl: nominally by 40 mV after a few cycles, and in a mismatch sample with up 5% below dn far enough that the charge stored on the source nodes gave a static phase error of +41 ps.

The pump now contains an output stage for the amplifier: an NMOS from dump to vss driven by the amplifier (net dgate), a PMOS that puts a standing 44 uA into dump, and a 1.35 pF Miller capacitor from dgate to dump. The amplifier compares dump (inp) with vctrl (inn). The loop gain at DC is 38 to 48 dB, the output stage can absorb an up and dn difference from -44 uA upward, and the phase margin is at least 64 degrees over the window at every corner.

Runs: hold transients of the pump bench at mid-window (spe_mid decks) at tt with mismatch seed 7, and the loop-gain decks loop_dump at tt, ss and ff.
