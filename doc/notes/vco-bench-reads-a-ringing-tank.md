# vco: the bench read a frequency from a dead tank

The vco bench started every band with a 2 mA, 100 ps current kick across the tank and read the frequency from the zero crossings of outp - outn. A kick that large leaves the tank ringing at its resonance for several nanoseconds, and the zero crossings of the decaying ringing give the same frequency as a running oscillator. With the tail current removed at ss, 125 C, code 31, the bench still read 2.760 GHz from a ringing of 0.42 mV. The same bench loaded cmldiv2 with 9 fF in place of cml2cmos and left out the rest of the divider, so it could not see the miscount at ss, -40 C, 1.14 V either.

The bench now starts each band from a 50 uA, 100 ps kick and reads a band only while the oscillation holds. In each measurement window every whole cycle must swing at least 0.8 of the differential swing that the kick left in its first 0.6 ns, and the last cycle at least 0.8 of the first. A tank ringing down with a Q of 10 falls below that within a nanosecond or two, long before the first window at 6.5 ns. A band that fails prints no frequency figure, and the bench exits with an error after printing the swing, margin and divider figures, so every vco row fails.

With the tail input of the vco cut at ss, 125 C, code 31, the window frequencies of the ringing still read 2.795, 2.822 and 2.841 GHz, but its cycles swing 1.7 uV against the 2.5 mV the kick left, so the band is marked dead, swing_min_v reads 0.8 uV, the start-up margin -0.002 and the divider count fails.

The whole divider (spice/divider.spice) runs on the tank at every band, followed by the feedback edge buffer, which drives the pfd's fb input (held in reset, as in the band search), the monitor input stage and 6 fF for the logic's clock branch. The bias block feeds every block. The tank cycles between consecutive feedback edges of one direction are counted in every whole period from 6.5 ns, and a band with no whole period or with any period other than 32 counts as a miscount. Counting from 4 ns gave one false count of 31 at ss, 125 C, code 11, because the first feedback edge came while the swing was still growing and the divider's delay then fell by a quarter of a tank cycle. Each band runs until its third feedback edge from 6.5 ns is due, reckoned from the first edge of the band before, and runs again 1.4 times longer if the edges have not come.

Four simulation traps were met on the way:

- The CML latch of cmldiv2 sits at its balance point until some asymmetry grows, about 4 ns at ss, 125 C. A 20 uA, 100 ps kick across divp and divn at 0.3 ns stands in for noise and brings the first feedback edge 2 to 3 ns earlier.
- In an ngspice `let`, `>` is an output redirection, so a comparison must be written `gt`.
- An `if` does not read a vector of another plot (`{$tp}.x`): it warns and takes the condition as false. The bench copies such vectors into the first plot and stops on any `checkvalid` warning.
- The operating point of the whole bench needs gmin or source stepping, 800 to 2400 iterations, and at ss, -40 C, code 10 it failed outright. A first short deck (op.sp) now finds the operating point at code 0, and every node voltage from it is given to the main deck as a .nodeset, after which each band's operating point converges without stepping (4 iterations for the op alone at code 10).

Shown by the vco bench deck vco.sp at every corner and temperature end (with op.sp and its nodesets at ss, -40 C and at the crossings, where no band needed gmin or source stepping), the same deck with the tail input cut at ss, 125 C, code 31, and by the unit tests of tuning.oscillates, tuning.tank_swings and tuning.feedback_counts.
