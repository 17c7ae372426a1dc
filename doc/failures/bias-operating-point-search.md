# Operating points of the oscillator deck at the passive crossing

## What was seen

The ring bench stopped at slow transistors with R and C at 0.8 (band 6, offset 255, "timestep too small" at the initial timepoint, every retry). With the new converter the same crossing failed at band 3, offset 255 instead. Plain operating-point runs of benches/oscillator.sp at every band end (16 bands, offsets 0 and 255) at tt, ss, ff, both passive crossings and both supply and temperature crossings gave these failures with the new converter:

| Deck | Failures out of 224 |
|---|---|
| with the .nodeset on the bias start-up | ss R,C 0.8: b3o255, b5o255, b6o255, b11o0; ss -40 C: b13o0 |
| without it | tt: b0o255; ss R,C 0.8: b1o255, b13o0 |

With an ideal current in place of the bias block, every failing deck converged.

The .nodeset also gave wrong operating points where it converged. At tt, band 14, offset 255 it left the converter's 4 MOhm fixed-current filter node 21 mV from its solution, which the 16 us filter cannot correct inside a 6 ns run, and the ring bench read band 14 at offset 255 below band 13 at offset 255 (overlap -83 %).

## Cause

The bias block's start-up detector. Its kick device was wired straight into vsense, so the detector (a weak pull-up against a sense device on vgate, an inverter and the kick) closed a high-gain loop around the core's zero-current state. The operating-point search could end near that state or fail in it, and which codes failed moved with any change of the netlist. With the detector removed and a start resistor in place, every failing deck converged. The .nodeset that steered the search away from it was a numerical aid that hid the cause.

## What was changed

- The kick reaches vsense through 1 pF (Ckick), with 10 MOhm holding the kick device's drain at vss. The detector is then out of the operating point and still lifts vsense by about half of vdd when the core is dead at power-up.
- 20 MOhm from vdd into vsense (Rstart) feeds the core about 20 nA at every operating point, so the zero-current state is no DC solution.
- The four 1 um PMOS devices that pulled vkick up are one 20 MOhm resistor (Rpull).
- The .nodeset lines are gone from benches/oscillator.sp and benches/vi_sweep.sp.

Steps on the way, each a sweep over every band end at the seven conditions: the start resistor alone with the old detector still failed at tt (b1o0), ss (b4o0) and ss R,C 0.8 (b8o255, b12o0), and the start resistor with the resistor pull-up but the kick still wired to vsense failed at ss R,C 0.8 (b3o0, b4o0, b10o0, b12o255, b15o0).

The bias bench (benches/bias.sp, 10 ns supply ramp) gives ibias_cp of 10.00 uA at tt, 8.33 uA at ss and 12.38 uA at ff, against 10.03, 8.36 and 12.41 uA before (0.2 to 0.3 % lower, because the kick device's leakage no longer reaches vsense). It starts in 24.2 ns at tt, 43.9 ns at ss, 16.1 ns at ff, 38.1 ns at ss -40 C, 24.6 ns at ff 0.665 V 125 C, 35.1 ns at ss R,C 0.8 and 21.4 ns at ff R,C 1.2. With the old detector the bench at ff with R and C at 1.2 gave no figure.

## What is open

The ring bench at slow transistors with R and C at 0.8 still stops on the final netlist, at band 2, offset 0 ("timestep too small" at the initial timepoint of the transient, every retry), although a plain .op of the same deck converges there. The transient's own operating-point search takes another path from the .op command, so the .op sweep is no proof for the bench. With the converter's fixed current filtered (250 kOhm, 16 pF) the same bench stopped at band 9, offset 0. In every case tried, the deck with an ideal current in place of the bias block converged. The bias core itself (its loop through vsense and the 1 pF pole) is the next place to look, for example a start current large enough to keep the core in strong inversion during the search, or a core that has no zero-current state.

## Runs

Operating-point sweeps of benches/oscillator.sp (schematic, build/vi/opsweep, script sweep.sh, results res_*.txt: res_finald.txt is 224 of 224 with the converter's 4 MOhm filter, res_final250_ssp8.txt and res_nf_ssp8.txt the later netlists at ss R,C 0.8), bias bench runs (build/vi/biasb), and the ring bench at ss R,C 0.8 (build/vi/ring_ssp8).

## Ring bench at ss, band 3, offset 255

A sign-off run on a clean clone stopped the ring bench at ss: the oscillator run at band 3, offset 255 failed its operating point ("trouble with node gain0") in every retry, so range_low, range_high and band_overlap had no ss figure. By hand the same deck converged with `noopiter`, and also with the node shunt at 1 GOhm or 100 GOhm in place of 10 GOhm, which shows how narrow the path is. `benches/oscillator.sp` now sets `noopiter`, so every operating point starts with gmin stepping, as the characterisation's pump deck does.

With `noopiter`, the next sign-off run on a clean clone failed the same way at ss, band 2, offset 255, where the run without it had converged. By hand, that deck converged again once the node shunt was set to 1 GOhm or 100 GOhm from the control section. Which codes fail therefore moves with any small change of the deck, and no single setting was found that converges everywhere. `run_transient` (benches/src/spice.cpp) now gives its second and third tries a node shunt of 100 GOhm and 30 GOhm, besides the shorter step, so that an operating point that fails at one shunt is tried at two others. The cause in the bias block is still open.
