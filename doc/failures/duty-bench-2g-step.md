# Duty bench stalls and step error at 2 GHz with one path a run

## What was seen
With one output path in each run, the 2 GHz runs stalled at a 10 ps largest step in 11 of 24 runs at tt (run dd-dev1-tt, schematic). Each stalled at a step of 1.25e-23 s on node en or in within the first 9 ns, and ran through on the retry at 5 ps. The deck with both paths had run through at 10 ps with the same charge tolerance.

Three of the stalled decks were run by hand at 8 and 6.25 ps (run dd-step). All ran through, but the duty in the last nanosecond depended on the step. Seed 1 read 50.75 % at 8 ps, 50.51 % at 6.25 ps and 50.46 % at 5 ps, and seed 3 read 49.88, 49.69 and 49.70 %.

## Fix
Both rates take a largest step of 5 ps, which is 100 steps a cycle at 2 GHz. This also avoids the failed first attempt at 10 ps in about half of the runs. Note that the earlier 2 GHz figures at 10 ps carry an error of about 0.2 % of duty from the step.
