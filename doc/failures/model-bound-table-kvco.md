# Bound table against the measured tuning

The bound table was generated from the first tt characterisation (characterise bench, schematic, parameters in build/characterise-dev/run_tt) with `build/bin/pll_bounds`, tt alone crossed with R and C at 0.8, 1 and 1.2. Only slivers remain: zeta 1 holds icp16 21 with gain 223 to 247 in class 3, zeta 2 and 3 hold a few codes in classes 0 and 1, and every set of class 2 is empty.

The cause is the ring's tuning. The measured frequency goes as about the 1.7th power of the V-to-I current near 4 GHz, so df/dI, and with it Kvco at a fixed gain code, is twice as large at 4 GHz as at 2 GHz (0.97 and 0.48 GHz/V at gain 0, 9.8 and 4.8 GHz/V at gain 128). The pump code follows N as icp16 · N / 16, which holds the loop gain only when Kvco is the same at every N, so fc at N = 8 is about half its value at N = 16 for the same icp16 and gain. That 2 to 1 spread over N, times the 1.5 to 1 spread that the resistor brings through the bias and the V-to-I degeneration, exceeds the 2.4 to 1 between 5 and 12 MHz, and very few codes meet both ends.

This is open. Either the stored pump code for each N must carry the Kvco ratio of that N (icp = icp16 · (N / 16) · Kvco16 / KvcoN, which the model can tabulate for each corner), or the gain code must be stored for each N and bounded in the same way. The committed rtl/pll_bounds.svh is still the placeholder, because a table from tt alone would leave class 2 empty for the logic.
