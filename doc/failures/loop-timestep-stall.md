# Loop transients stalling at a reference edge

Closed-loop runs at tt stopped at 9.9, 18, 30, 42, 82 and 94 ns, each time at a rising reference edge, either with "Timestep too small" (steps of 1e-23 s, the trouble reported at a node of the reference buffer) or silently after 1414 iterations at one time point. Oscillator runs at ff stopped the same way at the bias block's mirror gate. The time of the stall moved with the smallest change of the deck: removing any one of the comparator, the unlock detector or the sample delay from the reference net, a 1 TOhm shunt on every node, a tighter truncation tolerance or a smaller largest step each cleared one case and not another, so no single block was found at fault. A 2 um device in the bias start-up was replaced by four 1 um devices in series, which cleared one ff case. The benches now run a stalled transient again with half the largest step, up to twice, and a run that stalls three times fails the bench.
