# Gate bench stalls and run time

The first gate bench ran 13 gates (eight phases and five edge gates) to 200 ns after the N step. Its phase run took 94 CPU s for 5 ns, so the whole run would have taken about an hour a corner. The bench now runs four phases and the five edge gates, and stops 12 ns after fast_settle falls. At tt the ring had settled by 22.5 ns after it (the mean period of the last 10 ns moved 0.002 % from the 10 ns before, run gate-tt2, before the duty corrector was in the path).

At tt every first attempt with a largest step of 5.7 ps stalled at 1.579 ns with "Timestep too small" (trouble reported at icp0), whatever the number of gates, and the retry at 2.9 ps ran. The long run is the same deck up to the edge gates, so it stalled at the same point, and its retry stalled again at 3.59 ns at an edge gate's lock source. Only the third attempt, at 1.4 ps, ran, and it took 1121 CPU s of the bench's 1437. The bench now starts every run at a largest step of 2.9 ps (100 steps of the 3.5 GHz period), and the long run at the step that the phase run needed.

## At tt after the bench was settled
With the duty corrector in the path, the phase run at tt found no operating point, singular at the drain nodes of the tile gates' drivers while their supply starts at 0 V, and halving the step changed nothing (run gate2-tt). By hand (folder gate-optest), 1 GOhm node shunts found the operating point by source stepping, and the run then stalled on the code bit icp0 until `chgtol=1e-16` was added, as on the duty bench. A failed run is now run again first with both, and then also at half the step. The bench's later retries are given in `doc/failures/gate-bench-ss-wires2x-operating-point.md`.
