# Duty bench runs stalled on the input nodes

The duty runs stalled with a step near 1e-23 s on in_low or in_high, the nodes behind the sources' 1 kOhm, mostly within the first few input edges. Halving the largest step did not cure it: in the first duty-tt run, seed 3 at 2 GHz stalled at 10, 5 and 2.5 ps, and the bench stopped. The stall did not move with the mismatch of any one block, the start state, gear integration, a sine source, a bench inverter in place of the resistor (which stalled on its own output), abstol, reltol or trtol (development decks in duty-dev/stall).

Fix. The deck sets chgtol to 1e-16 C in place of ngspice's 1e-14. Both stalled decks then ran through at 10 ps, with about a quarter of the time points rejected (about 60 CPU s for 24 ns at 2 GHz). At 1e-15 the stall came back. 10 fF at each input node, which was tried first, rounds the sources' corners but did not stop the stall, and it stays as part of the p0-like source.
