# moncal: a reading was taken from an evaluation made while the codes moved

The sequencer raised busy and switched the monitor to the first step's codes on the same edge. The evaluation started by that edge ran while the codes changed, which the monitor model reports as unknown bits, and the logic's reading pipeline, whose valid flag falls one cycle after busy rises, took it as a reading.

Busy now rises three cycles before any code or cal moves (ENTRY), as it already stayed high for three cycles on the run codes at the end (FINISH), so the reading pipeline has stopped before the first evaluation on moving codes.

Runs: case_cal_repeat with the loop model's synthetic parameters, before the change (unknown bits taken as a reading at each repeat) and after it (none).
