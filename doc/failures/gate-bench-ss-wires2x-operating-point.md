# Gate bench without an operating point at ss with doubled wires

In the clean-clone sign-off the gate bench at ss with wire_scale 2 failed in its phase run, all three attempts. Rerun alone (run gg-ss-w2-old), every attempt stopped in the DC operating point, before the transient began. Dynamic and true gmin stepping and source stepping failed at the deck's 10 GOhm node shunts and at the retries' 1 GOhm, with singular-matrix warnings at the internal drain nodes of the tile gates' drive stages and at a switch of the loop filter. The wire loads do not enter the operating point, but at doubled wires the ring runs slower, so the bench finds other band and offset codes (band 10, offset 188 for N = 12), and the operating point moves with them.

By hand on the same deck (folder gg-op-ssw2), a tile supply that started at 5 % of vdd did not help, and 100 GOhm shunts failed as well. 30 GOhm shunts found the operating point by source stepping. With KLU as the linear solver at 10 GOhm, gmin stepping was not needed at all, and a 3 ns trial took 21 CPU s against 39 s with the default solver.

The deck now uses KLU, and a failed run is tried again with 30 GOhm shunts before the 1 GOhm shunts that tt needs (`doc/failures/gate-bench-stalls.md`). The operating point stays fragile. In the first run of the new bench at tt (run gg-tt), the step run found no operating point at 10 GOhm, found it at 30 GOhm, and then stalled at 32.26 ns on the code bit icp0 after 90 CPU s. The third attempt (1 GOhm, chgtol 1e-16) ran through, so every attempt now runs with chgtol 1e-16. At ss with doubled wires that made the step run 259 CPU s against 247 s (runs gg2-ss-w2 and gg-ss-w2).

KLU did not serve every corner. At ss with wire_scale 1 it found no operating point at 10 or 1 GOhm, and at tt at 10 GOhm, while at ff it stalled (`doc/failures/gate-bench-ff-code-bit-stall.md`). At tt the opening run of an intermediate version of the bench found no operating point at 1 GOhm either (run gg4-tt, folder tt). The attempts are now KLU at 10 and 1 GOhm, then the default solver at 10, 30 and 1 GOhm, and last at half the step, each with chgtol 1e-16. At ss (run gg5-ss) the default solver at 10 GOhm ran both runs, in 294 and 248 CPU s.
