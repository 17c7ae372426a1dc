# pll_ctrl delay scan under noise

With the loop model's noise on, the delay scan found whole states from 1 to 11 delay codes wide at the same code (the model's detector-reading case, with the first-cut parameters), so a reading followed the span it happened to find more than the jitter. The scan called a boundary wherever fewer than half of 8 consecutive samples matched the current state. Near the first boundary the samples flicker between the two states, so the next code could pass that test against the new state and end the state after one code, and 8 samples 4 ns apart see only part of a 10 MHz ripple period.

The scan now calls a boundary only where most samples show the next state in the ring's order, and it takes 32 samples at each code, one every fourth reference edge, so the count spans about five ripple periods. In the N = 16 start-up of the logic bench (`LOGIC_BENCH_TRACE=1 build/bin/logic_bench n16`), 126 of 127 readings then spanned 10 or 11 codes, against 42 ps / 4 ps a code at 4 GHz.
