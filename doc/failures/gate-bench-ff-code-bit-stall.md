# Gate bench stalls on the pump's code bits at ff

With the N step carried by one gate, the step run at ff stalled with "Timestep too small" and the trouble at a code bit of the held-off pump (icp0, now and then icp1 or icp3). At ff (run gg4-ff) every KLU attempt stalled at 0.11 ns or found no operating point. At ff with doubled wires (runs gg4-ff and gg5-ff) every attempt stalled between 4.2 and 10.2 ns, on KLU and on the default solver, at 10, 30 and 1 GOhm node shunts, each with chgtol 1e-16. The earlier nine-gate bench, on the default solver, had run to its end at ff (run gate2-ff), and at tt it had stalled on the same bit.

Two bench aids were tried by hand on the ff deck with doubled wires, each for 9 ns on KLU at 10 GOhm. Driving the static code words (icp, zeta, vc_preset, pump_en) from ideal sources in place of the bench inverters left the deck without an operating point, with the trouble at the gain bit gain6 (folder gg-icp-ffw2). A 2 fF capacitor on every code and en node moved the stall from 5.56 to 7.56 ns, still at icp0 (folder gg-cap-ffw2).

At ff with wire_scale 1 the final attempt list (run gg6-ff) stalled on icp0 at 0.111 ns on KLU at 10 GOhm and on the default solver at 10 and 30 GOhm, and at 0.95 ns at 1 GOhm. KLU at 1 GOhm found no operating point. The last attempt, at half the step, was stopped by hand to free its core. By hand on that deck for 2 ns (folder gg-load-ff), the closed-gate load on the bench supply in place of the gates' supply left it without an operating point, and with no closed-gate load at all it stalled at 1.56 ns on gain6.

The code bit drives only the pump bit's inverter and the gate of its NMOS switch. A switch that is off leaves the node between it and its current source on a wire load alone. The stall is therefore thought to start in the pump rather than at the bit, but this was not shown. At that point the gate bench had no figure at ff.

## Fix

The last attempt, at half the largest step (1.43 ps) on the default solver at 1 GOhm, reaches the end of both the opening run and the step run at ff, so the attempt list was kept as it is; it costs the failed attempts before it, about 40 CPU s. At ff the bench then took 1267 CPU s alone and gave min_pulse_pct 50.19 (run gz-ff), and with doubled wires 1329 CPU s and 50.18 (run gz-ffw2). The fallback that reruns the step with the other eight gates held closed, added for this stall, was not needed in either run. The cause of the stall at the full step was not found.
