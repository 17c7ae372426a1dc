# Gate bench without an operating point at ss

At ss the gate bench's deck found no operating point once the nine tile gates were in it: dynamic and true gmin stepping and source stepping all failed, at 10, 100 and 30 GOhm node shunts, with the duty corrector in the path or replaced by a short, and with node sets on every node of every gate (hand runs in gate-dev-ssop). The same deck without the gates converged, and the gate's block deck converges at ss with four gates, so the cause was not found.

The gates now run from a bench supply of their own (vdd_tile), so that the operating point holds them unpowered. Their en is held low by its driver on the bench supply while they power up, which is how a tile gate starts. With a linear ramp over the first ns the deck reached its operating point in 20 s, and the bench's check that every tile stays under 20 % of vdd before its lock covers the power-up.

The first bench runs with that ramp stalled at its corner at 1 ns at ss, and at 0.11 ns at ff with the trouble at icp0, one of the code nodes that a 1 kOhm resistor from an ideal source drives. Each retry of run_transient then found no operating point, because it also changes the node shunt to 100 or 30 GOhm. The supply now rises as vdd (1 - exp(-t / 0.2 ns)), which has no corner, every code bit is held by a bench inverter with its wire load, and the bench's own retries keep the deck's 10 GOhm shunt and only halve the step.
