# pump: dump amplifier output at ground at ss, -40 C

The dump amplifier drives the PMOS level shift M18, so its output sits one PMOS source-gate voltage below pgate, which is itself one source-gate voltage below vdd. With M18 at 20/0.5 um, at ss, -40 C and 1.14 V both PMOS thresholds are high and dgate settled at 33 to 71 mV. The amplifier's NMOS output mirror was then in triode, the dump loop had almost no gain, and dump sat 7 to 22 mV below vctrl at the operating point. Each time a switch moved a source node from dump to vctrl, that difference was shared onto vctrl. The static phase error at 0.75 vdd rose to 20.7 ps and the charge mismatch at 0.25 vdd to 2.42%.

M18 is now 60/0.13 um, which lowers its source-gate voltage. dgate sits at 0.10 to 0.14 V at that crossing and dump within 6 mV of vctrl. The static phase error there is 10.4 ps and the charge mismatch 1.59%, with the wider output devices of the dump stage. A still wider M18 (160/0.13 um) raised dgate to 0.6 V at ff, 125 C and 1.14 V, where dump then sat 7 mV above vctrl and the charge mismatch reached 1.73%, so the two crossings pull M18 in opposite directions.

The amplifier's offset depends on how far dgate sits from its own mirror node (0.23 to 0.39 V over the corners), so a dump offset of a few millivolts remains at every corner (+0.8 mV at tt, -5.2 mV at the ss cold crossing and +6.4 mV at the ff hot crossing, at mid-window).

Runs: operating points of the pump bench's DC circuit at tt, ss, ff and both crossings, and the pump bench at the ss cold crossing with M18 at 20/0.5, 160/0.13 and 60/0.13 um.
