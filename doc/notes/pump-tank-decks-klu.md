# pump bench: tank decks without KLU

The pump bench measures the oscillator gain on the band that the search would choose in two tank decks of the whole pll, with the PFD in reset and vctrl forced through 10 ohm. Each deck ran its two codes one after the other, with a `reset` before each, and so could not take KLU, which stops with "doAnalyses: out of memory" in a transient after a reset. On the pll deck the default solver needs about 1.4 times the CPU time of KLU, and the tank decks with their operating point took 80 to 100 of the 230 to 250 s of a corner run.

Every code now gets a deck of its own with pll.OPTIONS (KLU). The operating point of each deck starts from the same .nodeset lines as before, and no deck needs a reset. The extra deck costs one parse, about 1.5 s.

## Results

| Run | CPU-s |
|---|---|
| code 10 at four control levels, tt, default solver | 24.5 |
| the same deck with KLU | 17.0 |

The two decks read the four window frequencies equal to within 1e-7 MHz (3203.316, 3212.836, 3203.889 and 3212.979 MHz).

The bench at each corner printed every figure of the clean-clone sign-off run to its last digit, including band_code, kvco_mhz_per_v and ref_spur_dbc. The mismatch samples run no tank deck and are unchanged.

| Corner | Tank decks before (CPU-s) | Tank decks after (CPU-s) | Whole run before | Whole run after |
|---|---|---|---|---|
| tt | 100 | 77 | 247 | 190 |
| ss | 97 | 73 | 243 | 182 |
| ff | 80 | 49 | 230 | 145 |

Before is the clean-clone sign-off run, in which every bench ran at once, counted by file times. After is the CPU time of a run by hand, one run at a time on a machine at a load of 5 to 7. The two columns therefore show the order of the saving, and the paired deck above shows the solver's own share, 31% of each tank deck or about 20 CPU-s a corner.

Runs: the pump bench at tt, ss and ff by hand with the sign-off's header and netlist, and the code 10 deck of tt with and without KLU, one after the other.
