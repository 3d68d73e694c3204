# model: filter missed an input that moved with its pace timer

The filter model waits for either a change of its inputs or its pace timer, steps, and waits again. When the pace timer and an input change fell in the same time step, the timer could win, the step then read the old input, and the new wait began after the change had passed. In the filter's own test the preset gate closed 20 ns after a pump pulse, exactly on the pace, and the model never closed it: vctrl read 32 mV one nanosecond later where the network gives 198 mV.

Before waiting, the filter now compares its inputs with the values of its last step and steps again at once when one differs. The divider and bias models already test their inputs at the top of each pass.

Runs: tests/test_models.py, the filter case against the matrix exponential of the two-node network, before and after the change.
