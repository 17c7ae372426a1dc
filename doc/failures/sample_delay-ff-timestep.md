# Sample delay sweep stalls at ff

The single-transient sweep at ff (0.735 V, -40 C, passives at 0.8) stopped at 11 ns with "Timestep too small" (trouble with node vd3#branch), on a corner of the reference source's pulse. Every later measure failed, and the deck runner refused the run. The other six corners and crossings ran through.

The deck now allows 500 iterations a time point (itl4), as the loop's settling run does. With it the ff sweep ran through and gave the same figures as the run-per-code deck: 94.56 ps of range and steps of 2.80 to 3.19 ps.
