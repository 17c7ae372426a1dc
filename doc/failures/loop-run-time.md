# Whole-loop transient over its time budget

The first closed-loop deck held about 930 devices, and 400 ns at a 5 ps largest step ran at 8 to 16 ns of simulated time a minute at tt, so one corner would have taken 25 to 50 minutes, over the 30 minutes that a corner may take. Most of the time is device evaluation (90 % of the analysis time is matrix load, about 6 us per device and iteration). The pump, the sample delay and the phase sampler were rebuilt leaner (232 to 87, 153 to 32 and 66 to 51 devices), which brought the deck to about 700 devices, still short of the budget once the tighter tolerances below were added. The loop bench therefore uses the two runs that the specification allows: a 400 ns settling run with the oscillator and dividers behavioural and fitted at the corner, and ten reference cycles of the whole transistor deck started in lock.

## A coarser step for the settling run

Alone on the machine, the loop bench at tt took 1325 CPU seconds (run ll-base, with `PLLBENCH_JOBS=2`), against the 37 to 43 CPU minutes printed by the sign-off at 66eb538, which ran eight benches at once. The settling run took 575 s of it, the transistor run 412, the two pump-off passes 145, the characterisation 108 (72 of them the V-to-I DC table), the oscillator runs of the preset 82 and the leakage runs 2. Every settling and whole-deck run ran at its largest step throughout (160013 time points in 400 ns, 7625 in a 19 ns pass), so the CPU time goes with the step.

The settling run was tried at a 5 ps largest step with `trtol=1`. With doubled wires at tt it took 310 in place of 573 s and its static phase error moved from 0.855 to 0.826 ps (runs ll-base and ll-after-tt), but at tt with single wires it moved from 0.918 to 0.023 ps, and the spread of its last 25 errors rose from 0.09 to 0.26 ps (same runs). The two trajectories part by up to 1.1 ps from about 140 ns, and the loop's slow tail carries the difference into the judged cycles. Because the transistor run is aligned to that error, its figures moved too: the largest departure from 1.95 to 1.12 ps, the model agreement from 6.8 to 4.0 % and the spur from -86.0 to -82.0 dBc. The step was therefore not taken.

With the truncation error in control (`trtol=0.1` and `chgtol=1e-16`, 5 ps largest step), the run at tt with single wires kept its static phase error within 0.12 ps (0.802 ps, run ll-exp-w1-m5t01c), but it took 598 s, more than at a plain 2.5 ps, because 20963 of its 140035 time points were rejected. With `trtol=0.1` alone it stalled at 18.4 ns (run ll-exp-w1-m5t01).

At a 3.33 ps largest step (1200 steps a reference period) the run at tt with single wires took 483 s and read 1.031 ps (run ll-exp-w1-m333), which would save about 7 % of the bench. It was run at that one corner only, so it was not taken.

Larger steps do not run at all. The settling deck stalled with "Timestep too small" (trouble reported at icp0) within its first 2.6 ns, at the start or at the first edges of fb and ref, with a largest step of 7.5, 10 or 20 ps, with `trtol=1` or the default, with `method=gear`, and with `itl4=10` (runs ll-exp-w2-m75t1, -m10, -m10t1, -m20, -m20t1, -g20 and -m20i10, 40 ns or 400 ns from the deck of ll-base at tt with doubled wires).

The whole deck stays at 2.5 ps. A pump-off pass at 5 ps took 44 in place of 76 s, but its ring ran 0.12 % slow (3.99538 against 4.00003 GHz, run ll-exp-w2-pass5d), and at 3.75 ps it saved 19 % and ran 0.05 % slow (run ll-exp-w2-pass375). With `trtol=1` the 5 ps pass stalled at 5.0 ns (run ll-exp-w2-pass5).

The bench runs alone, unchanged, read as follows. Each figure is the bench's own `cpu_s`, which counts every ngspice run.

| Run | Corner | CPU (s) | Settling (s) | Transistor run (s) | spe (ps) | Power (mW) | Spur (dBc) | Model agreement (%) |
|---|---|---|---|---|---|---|---|---|
| ll-base | tt | 1325 | 575 | 412 | 0.918 | 1.772 | -86.0 | 6.80 |
| ll-base | tt, doubled wires | 1177 | 573 | 377 | 0.855 | 1.782 | -90.2 | not run |
| ll-base-ss | ss | 1299 | 592 | 380 | 1.089 | 1.548 | -94.7 | 7.52 |
| ll-base-ff | ff | 1473 | 601 | 467 | 0.351 | 2.132 | -75.5 | 1.63 |

The bench is unchanged. Still open are a settling run that takes a short step only around the edges of the PFD and the pump and a long one between them, and fewer runs of the loop bench in one sign-off.
