# Gate bench without an operating point at ss

At ss the gate bench's deck found no operating point once the nine tile gates were in it: dynamic and true gmin stepping and source stepping all failed, at 10, 100 and 30 GOhm node shunts, with the duty corrector in the path or replaced by a short, and with node sets on every node of every gate (hand runs in gate-dev-ssop). The same deck without the gates converged, and the gate's block deck converges at ss with four gates, so the cause was not found.

The gates now run from a bench supply of their own (vdd_tile) that ramps from 0 to vdd over the first ns, so that the operating point holds them unpowered. Their en is held low by its driver on the bench supply while they power up, which is how a tile gate starts. The deck then reached its operating point in 20 s, and the bench's check that every tile stays under 20 % of vdd before its lock covers the power-up.
