# Duty bench without a DC operating point

In the second duty-tt run, seed 5 at 2 GHz found no DC operating point. Dynamic and true gmin stepping and source stepping all failed, the transient operating point stalled on in_low, and the bench stopped after its third attempt. Without the tile gates' mismatch the same deck converged, and with it no change of rshunt (1e8 to 1e10), gmin or source steps, .nodeset in place of .ic, or the input's low level helped (development decks in duty-dev/op). The gates' clocked keepers leave nodes that only the shunt holds while the clock is static.

Fix. Every run starts from a power-up (uic), with vc and the averaging nodes set and every other node at 0 V. The seed 5 deck then ran through at a 10 ps step in 32 CPU s, and its loop settled as before.
