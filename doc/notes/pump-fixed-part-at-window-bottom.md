# pump: fixed up current larger than dn at the bottom of the window

The up source is split into a fixed part, mirrored from icp, and a trim part that the replica amplifier sets. As first drawn, the fixed part was 0.8 of the dn current with 0.3 um PMOS and 0.5 um NMOS sources. At the bottom of the window the dn source loses headroom while the fixed up part gains it, so the fixed part alone exceeded dn. The amplifier then turned the trim part fully off and could not lower up any further: up was 9% above dn at 0.25·vdd and 1.8% above it at 0.25·vdd at ff.

The fixed part was set to 0.69 of dn, and the sources were lengthened to 0.5 um (PMOS) and 0.8 um (NMOS) with the same overdrive. Up then leaves the trim part in control down to 0.25·vdd at every corner, and the fixed part still delivers 82 to 87% of the corner's pump current into vctrl at 0 V.

Run: DC sweep of vctrl with the up and dn switches held, pump with its two amplifiers and ideal bias currents, dc.sp at tt, ss and ff.
