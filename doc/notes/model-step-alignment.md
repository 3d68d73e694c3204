# model: reference placed against the wrong feedback edge in the step run

The step run places the reference against the model's free-running feedback edges so that the first reference edge after the release leads its feedback edge by the transistor loop's initial error. It took the first feedback edge more than half a period after the release and then moved the reference back by whole reference periods. When the aligned edge fell more than one reference period after the release, the PFD first saw the edge before it, whose feedback edge was one feedback period earlier. The two periods differ by the free-running offset, so the model started at 241 ps against 200 ps on transistors.

The PFD now leaves reset 1 ns before the aligned reference edge, so that edge is the first one it sees.

Runs: the loop bench at tt, its model step run against the transistor trajectory in step_compare.txt.
