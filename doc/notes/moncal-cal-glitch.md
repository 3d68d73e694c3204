# moncal: cal decoded from phase and busy

cal was decoded as busy and a phase other than entry or finish. busy and phase change on the same edge where the finish hold ends, and in Icarus the decode pulsed high for zero time there. In silicon a decode of two flip-flops that switch together can glitch the same way, straight into the select of the monitor's input mux, and start an evaluation on a spurious edge.

cal now comes from a flip-flop of its own, set where the sequence leaves entry for its first null and cleared wherever it enters finish, which are the only ways into and out of the calibrating phases. Its timing is unchanged.

Runs: the logic bench (16 cases, no failure, the same results as before) and tests/test_monitor_model.py in Icarus and Verilator.
