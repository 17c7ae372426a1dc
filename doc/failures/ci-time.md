# Sign-off over 60 minutes on 8 cores

`.ci/run` must finish within 60 minutes on 8 cores. The run on a clean clone at f8c5e3c took 4064 s (68 minutes).

## What takes the time

The sign-off starts each bench and corner in the order of the rows, eight at a time. The loop bench is the longest, and its six runs (tt, ss and ff, each again with doubled wires) start in the first and the third group, so the doubled-wire loop runs end the sign-off. Counted in CPU time, one sign-off needs about 6 x 36 minutes of loop benches, 3 x 22 of model benches, 6 x 10 of mismatch benches, 8 x 5 of ring benches and 3 x 5 of comparator benches. With the planted circuit fault, whose check reruns the model bench at three corners after every row, that comes to about 450 CPU minutes, or 56 minutes on 8 cores with no idle core at all.

## Attempt 1

The loop bench runs its band ends, its oscillator gain run, its model characterisation, its leakage runs and its transistor and phase-step runs side by side, and the model bench runs its independent groups of decks side by side, each ngspice run on one thread. Alone on the machine, the loop bench at tt fell from about 40 to 25.7 minutes (run build/int/loop_tt) and the model bench from 24 to 6.8 minutes at tt and from 25 to 11.9 minutes at ff (runs build/int/model_tt and model_ff), with the same figures. A sign-off on a clean clone at e307f02, run while other benches of this stop shared the machine, took 4613 s, and its fault check alone took 21 minutes. The CPU time did not fall, so the whole run stays near the 56-minute floor plus the tail of the last loop runs.

## What is open

The loop bench's CPU time has to fall, for example a shorter settling run. A settling run at a 5 ps largest step in place of 2.5 ps took 6.3 in place of about 15 minutes, but its static phase error moved from -0.50 to -2.05 ps (build/int/settle5), so it was not taken.

## Attempt 2

A clean-clone sign-off of 24d7fce took 6592 s and failed, with the model bench at tt out of its 45 minutes, the mismatch bench at ff out of its 30 and the V-to-I bench at tt out of its 25, while about 20 ngspice runs shared 8 cores. Under the sign-off each bench now runs its ngspice jobs one at a time (`.ci/run` unsets `PLLBENCH_JOBS`; `make lock` and `make ring` set it for side-by-side runs alone). Each bench's minutes are now at least twice its CPU time measured alone on this machine: model 120 (about 24 to 35 CPU minutes), loop 150 (about 36 to 39), mismatch 120 (13 to 26 for the three pump codes of the shared pump range), V-to-I 90 (10 to 24), ring 30 (about 5). The planted circuit fault reruns only the filter deck. The doubled-wire loop rerun skips the model characterisation, the comparison and the leakage, and the doubled-wire mismatch rerun skips the leakage. The benches still need about 640 CPU minutes in one sign-off, so the sign-off cannot fall under about 80 minutes on 8 cores; `.ci/run` prints each bench's CPU and wall time, and the row stays listed.

The clean-clone sign-off at 66eb538 ended in SIGNOFF OPEN after 4942 s (82 minutes) with every bench inside its minutes. Its command benches printed 538 CPU minutes: the six loop runs 37 to 43 each (243 in all), the three model runs 25 to 36, the six mismatch runs 9 to 28, the three V-to-I runs 12 to 27, the eight ring runs 5 to 7 and the three comparator runs 5. The longest bench wall time was 43.5 minutes (loop at ff), under a third of its 150. The plan's 60 minutes would need the loop's settling and transistor runs shorter, or fewer of them; this stays open.

## Attempt 3

A clean-clone CI with the duty corrector, the tile gate and the flow ran out of its 7200 s during the fault check, after a sign-off step of 6623 s. Three benches were then cut: the duty bench runs one output path a seed (12.8 CPU minutes at tt alone in place of 39, run dd2-tt), the flow bench spreads its placement and maps with ABC's area script (57 CPU minutes on two cores in place of 85, run ff-e1), and the V-to-I bench stops at its first failed mismatch seed, since the bench then fails as a whole (seed 2 at tt and ff, seed 18 at ss in the clean-clone run below). The loop bench was measured alone at 22 to 25 CPU minutes a corner (runs ll-base, ll-base-ss and ll-base-ff), against 26 to 28 under the sign-off, and coarser settling steps moved its static phase error (doc/failures/loop-run-time.md). A gate bench that carries the N step through one gate took 11 to 18 CPU minutes at tt and ss, with and without doubled wires, but stalled at ff at every solver setting but the last (runs gg4-ff to gg6-ff and gx-ff), so it was not taken.

A clean-clone `.ci/run` at 5119596 (before the V-to-I cut) passed its 7200 s during the fault check: its sign-off step took 6794 s, against 6623 s in the CI before the cuts. Why the cuts did not show in the sign-off step was not measured. Under load the gate bench took 46 CPU minutes at tt and 42 at ff, the loop bench 26 to 28 a run, the duty bench 13 to 19, the model bench 16 to 33, and the flow 71 minutes of wall time beside seven ngspice runs. The gate bench's six runs are now the largest share, so the next cut is the gate bench at ff.

## Attempt 4

The CI of the attempt 3 commits on record gave a sign-off step of 5892 s and then ran past its 7200 s in the fault check. In that check the planted flow fault reran the flow to the router's second pass, which took 27 minutes in the route step alone in the clean-clone run of attempt 3. Three cuts followed. The flow's fault is now a floorplan too small for the cells, which stops the flow at global placement (74 s, folder fq-faults; doc/failures/flow-bench-time.md). The gate bench carries the N step through one gate beside a stand-in load for the other eight, with a separate opening run of all nine, and took 626 to 1329 CPU s a run alone at tt, ss and ff, with and without doubled wires (runs gg5-tt, gg5-ss, gz-ff, gg4-tt, gg2-ss-w2, gz-ffw2), against 22 to 46 CPU minutes a run of the nine-gate bench under the sign-off. The ripple bench stops after one whole ripple period past its settling interval (60 ns in place of 100), 453 to 675 CPU s a run alone (runs rp60-tt, rp60-ss, rp60-ff). The loop's settling run was not shortened: at 300 ns its last 25 errors would have spread over 4.75 ps at ss against the judge's 5 ps (read from the phase_error.csv tables of the clean-clone run of attempt 3).

A clean-clone `.ci/run` at 6e2ab7c with these cuts took 5895 s in all: a sign-off step of 5542 s and a fault check of 221 s. Its command benches printed 636 CPU minutes, against 815 at 5119596: the gate bench 11.7 to 24.5 a run, the ripple bench 7.4 to 11.4, and the flow 63.7 on one thread (the sign-off sets OMP_NUM_THREADS=1, which `nproc` follows, so the flow runs on one core), which started 31 minutes in and was the last run to end. That CI failed the fault check, because a flow row with no value does not count as a caught fault; the flow fault is now caught by the flow's own run to placement (doc/failures/flow-bench-time.md).

