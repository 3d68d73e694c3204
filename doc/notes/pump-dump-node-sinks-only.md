# pump: dump node could sink but not source

In the first cut the dump node was held by an NMOS (M16) that the dump amplifier drove, against a PMOS that put a standing 44 uA into dump. That stage could absorb any excess of up current over dn, but it could deliver no more than 44 uA. While only one side of the PFD is on, dump loses that side's current: with up steered into vctrl, the dn source still pulls its whole current out of dump. Locked pulses of 200 to 300 ps hardly moved the node, but a 4 ns pulse in acquisition pulled dump hundreds of millivolts away from vctrl, and the source nodes' charge was shared onto vctrl when the pulse ended. The pump bench's pulse runs, repeated on the first-cut pump at tt, gave the following.

| Level | UP charge (fC) | DN charge (fC) | Dump excursion (mV) |
|---|---|---|---|
| 0.25 vdd | 1560 | 1781 | 303 |
| 0.5 vdd | 1770 | 2075 | 585 |
| 0.75 vdd | 1921 | 2071 | 791 |

That is a charge mismatch of 15.8%.

The dump stage is now class AB. M16 sinks and M17 sources, each sized to carry the whole pump current at minimum length and made wide so that its transconductance at the idle current is high. The amplifier's output (dgate) drives the PMOS level shift M18 onto pgate, and the floating pair M19 and M20 between pgate and ngate keeps both output devices conducting. Their idle current is set by two translinear loops, M24 and M25 against M19 and M16, and M27 and M26 against M20 and M17, with M25 and M26 at 1/25 of the output devices. The idle current in M16 is about 490 uA at tt, 390 uA at ss and 710 uA at ff at mid-window. The Miller capacitor from dgate to dump (C3) is kept.

| Corner | UP charge (fC) | DN charge (fC) | Mismatch (%) | Dump excursion (mV) | Dump loop margin (deg) | Pump power (mW) |
|---|---|---|---|---|---|---|
| tt | 1978 | 1972 | 0.68 | 64 | 78 | 1.76 |
| ss | 1654 | 1647 | 0.94 | 68 | 80 | 1.37 |
| ff | 2422 | 2409 | 0.80 | 59 | 74 | 2.38 |
| ss, -40 C, 1.14 V | 1534 | 1542 | 1.59 | 92 | 79 | 1.02 |
| ff, 125 C, 1.14 V | 2187 | 2160 | 1.67 | 65 | 76 | 2.13 |
| ss, bcs passives | 1973 | 1968 | 0.74 | 77 | 77 | 1.60 |
| ff, wcs passives | 2032 | 2017 | 1.04 | 54 | 77 | 2.05 |

Charges are the means over the three control levels, and the mismatch is the largest of the three. The idle current costs about 0.6 mW at tt. With the first sizes of this stage (M16 and M17 at half the width, M25 and M26 likewise) the crossing at ss, -40 C and 1.14 V gave 2.42%, and halving the idle current instead of raising it gave 1.03% at tt and 1.21% at ss.

Runs: the pump bench's pulse decks (charge_low, charge_mid, charge_high) at tt, ss, ff and the four crossings, the same decks with the first-cut pump at tt, and variants of M16, M17, M25 and M26 at tt, ss and the ss cold crossing.
