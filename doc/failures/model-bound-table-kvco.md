# Bound table against the measured tuning

The bound table was generated from the first tt characterisation (characterise bench, schematic, parameters in build/characterise-dev/run_tt) with `build/bin/pll_bounds`, tt alone crossed with R and C at 0.8, 1 and 1.2. Only slivers remained: zeta 1 held icp16 21 with gain 223 to 247 in class 3, zeta 2 and 3 held a few codes in classes 0 and 1, and every set of class 2 was empty.

The cause was the ring's tuning. The measured frequency goes as about the 1.7th power of the V-to-I current near 4 GHz, so df/dI, and with it Kvco at a fixed gain code, is twice as large at 4 GHz as at 2 GHz (0.97 and 0.48 GHz/V at gain 0, 9.8 and 4.8 GHz/V at gain 128). The pump code followed N as icp16 · N / 16, which holds the loop gain only when Kvco is the same at every N, so fc at N = 8 was about half its value at N = 16 for the same icp16 and gain. That 2 to 1 spread over N, times the 1.5 to 1 spread that the resistor brings through the bias and the V-to-I degeneration, exceeded the 2.4 to 1 between 5 and 12 MHz.

The pump code now carries the Kvco ratio of each N. pll_ctrl computes icp = round(icp16 · PUMP_SCALE(N) / 128), and the bound generator writes the scales as reset values beside the bounds, each (N / 16) · Kvco(16) / Kvco(N) as the geometric mean over the corners. From the tt and ss model bench runs (build/signoff/integrator-model-tt and -ss, schematic characterisation) the scales are 130, 135, 131 and 129 for N = 8 to 14, and every damping code has a non-empty set in every class. With the crossings taken against nominal R and C (model-crossing-scale.md), `build/bin/pll_model` with that table gives 46.8 deg and 6.16 to 11.63 MHz over the reachable codes at every N at tt, and 45.1 deg and 5.38 to 10.09 MHz at ss. ff is not in the table yet, because the ff pump deck reached no operating point when those runs were made.
