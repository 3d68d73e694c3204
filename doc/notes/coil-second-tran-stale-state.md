# coil: a second tran starts from a stale state of the coupled inductors

In one ngspice session a second `tran` after the first did not start from the operating point when the coil model holds its K element. The tank nodes started at -0.9 V with 2 V across an inductor, and the divider then ran in a spurious mode in every band after the first. Without the K element, or after `reset`, the initial point is correct; an explicit `op` before the `tran` does not help.

The first vco bench issued `reset` before every band run and before the Kvco run and then applied its alters again, at about 2 s a reset. The vco bench now runs each transient in a deck of its own, so it needs no reset. Any deck that runs several transients with the coil in one session must still reset between them.

Shown by the two-tran deck lk.sp (coil, two capacitors and a kick) and by the vco bench deck vco.sp at typical, codes 0, 15 and 31.
