# pfd: reset delay too long

After the output drivers were rebuilt, the pulse that both outputs share at lock was 330 ps at typical and 450 ps when y carried the switch load. The reset ran through a NOR of the two y nodes, a NOR with rst and an inverter before it reached the flip-flops, and each stage drove a long wire and several gates.

The three gates were replaced by one OAI21 gate, rsti = not((yr or yf) and rstb), with rstb from a small inverter on rst, so rsti rises one gate delay after both y nodes fall. The series PMOS width (2.2 um) sets the delay: the shared pulse is 216 ps at tt, 154 ps at ff and 299 ps at ss. The window of 150 to 250 ps is met at typical and at ff. The slow corner is longer because gate delay there is 1.4 times typical and the window is narrower than that spread; the longer pulse costs only a little ripple (the spur at ss is -64.9 dBc).

Runs: hold transients of the pump bench at mid-window, tt, ss and ff.
