# Integrated jitter above 5 ps

The jitter row (model.jitter_rms_ps, at most 5 ps rms from 100 kHz to 125 MHz at 4 GHz, worst code inside the bounds) is missed at tt and ss. Nearly all of the ring's noise comes from the V-to-I and the bias as a frequency noise of the whole ring (noise-shared-bias-weighting.md). The stages' own devices alone would give about 1.3 ps, and the pump with the loop resistor gives 2 to 6 ps (Attempt 3). Every figure below is a model estimate from the schematic characterisation.

## Attempt 1

The estimate as corrected, on the V-to-I as it stood at 19:05 (fixed current from a 2-fin pass device copied at 4, 300 kOhm half divider, 1 MOhm offset pole resistor, 24n/36p output diodes at 40/3 to the ring). Noise characterised alone (build/noise/run_tt_1905) and merged into the 16:46 tt parameters, bounds from the tree at 19:35: 31.4 ps at tt. The old estimate on the same parameters read 24.5 ps. The cause is the mirror chain: a few uA of fixed current, with its pass device's flicker and the divider's thermal noise, reach the ring multiplied by the mirror ratios, about 27 dB above the ring's own devices.

## Attempt 2

The V-to-I part's changes from the noise breakdown: the fixed current became a copy of the bias block's current through a 4 MOhm and 4 pF filter near 10 kHz, the offset pole resistor fell to 125 kOhm with 1.28 pF, and the output diodes grew four times (ring ratio 10/3). Model bench at tt (build/noise/model-tt, circuits of 19:53): 9.01 ps. The ss model bench did not reach the model (it stopped in its feedback run). At band 8 and 10 MHz the bias's frequency noise fell about seven times (6.6e5 to 9.5e4 Hz²/Hz, `.noise` at the first held point, build/noise/proto/fm and build/noise/proto/rn), and at band 12 it is 6.6e-15 per Hz as S_f/f0². What is left is spread over the whole chain, and about half of it comes from the pair's path (loads, return mirror, tails, degeneration), which the loop needs fast and which no filter can reach.

## Attempt 3

The same V-to-I with the bias start-up then in the tree (20 MOhm pull-up and start resistor), and the pump noise deck given the bias block in place of its noiseless current, which the estimate had left out. Noise characterised alone at the band of 4 GHz and merged into the tt model bench parameters above (build/noise/run_tt_final, circuits of 20:54): 10.2 ps at tt, worst code zeta 3, icp16 12, gain 166, where the ring gives 8.5 ps and the pump with the loop resistor 5.6 ps. At ss, merged into the ss characterisation of 16:46 (build/noise/run_ss_b13): 11.5 ps. The pump's noise with both sources on rose about 4.7 times near 10 MHz, mostly from the bias block's mirror (nmp2, nmp8, r1) and the pump's bias input diode.

To meet the row, the bias's frequency noise must fall about 4 times in power at band 12 (from 6.9e-15 to about 1.7e-15 per Hz white, S_f/f0²) and the pump's bias noise about 3 times, or the loop must suppress them further. The stages' own devices leave room for both (about 1.3 ps).

## Attempt 4

No change in the circuits. The estimate now takes the pump's noise at each code rather than code 64's scaled by the current (noise-pump-code.md), adds the reference path's timing noise at the PFD (noise-reference-path.md), and takes the loop with the pump's charge at the edges. Model bench runs model-tt, model-ss and model-ff (schematic, on the committed circuits and bound table), with the rows taken again by `build/bin/pll_model` on their parameters: 8.52 ps at tt, 7.83 ps at ss and 12.30 ps at ff.

| Source, share of the power at the worst code | tt (zeta 3, icp16 13, gain 183) | ss (zeta 3, 13, 183) | ff (zeta 1, 14, 138) |
|---|---|---|---|
| ring's shared bias (V-to-I and bias block) | 8.21 ps, 92.9 % | 7.34 ps, 87.8 % | 12.16 ps, 97.7 % |
| loop resistor | 1.83 ps, 4.6 % | 2.15 ps, 7.6 % | 1.30 ps, 1.1 % |
| ring's own stage devices | 1.18 ps, 1.9 % | 1.44 ps, 3.4 % | 1.22 ps, 1.0 % |
| pump | 0.57 ps, 0.4 % | 0.72 ps, 0.8 % | 0.40 ps, 0.1 % |
| reference path | 0.35 ps, 0.2 % | 0.46 ps, 0.3 % | 0.31 ps, 0.1 % |

The pump's part falls from several ps to about 0.6 ps, and the reference path, now counted, is 0.3 to 0.5 ps. The row is missed by the ring's shared bias alone. A copy of the tt netlist with a 40 kHz filter at the last copy of the V-to-I's DC path (200 kOhm, 20 pF, shorted by a 32-fin SLVT switch on fast_settle, run vi40k) lowers the bias's white frequency noise from 1.23e5 to 8.0e4 Hz²/Hz and the estimate at the same code to 7.26 ps. The rest waits for the oscillator gain of 2 to 3 GHz/V that the plan asks for, because the pair path's noise reaches the output as Kvco squared.

On the new operating point (the V-to-I's gain step cut to a quarter, and the bound table regenerated with every set at icp16 80 to 103, 67 to 143 uA and 1.2 to 4.0 GHz/V; doc/failures/model-bound-shared-range.md), the model bench's characterisations model-tt, model-ss and model-ff (runs model-*, schematic), with the rows taken by `build/bin/pll_model` on the committed table, give 7.78 ps at tt (zeta 3, icp16 80, gain 78, fc 8.04 MHz), 6.92 ps at ss and 11.86 ps at ff. At tt the ring's shared bias is 7.66 ps (97.0 % of the power), the ring's own stage devices 1.13 ps, the reference path 0.36 ps, the pump 0.53 ps and the loop resistor 0.32 ps. The lower gain took the loop resistor from 1.83 to 0.32 ps. The split inside the shared bias was not run on this point; at the earlier point the DC current path gave 48 %, the pair path 41 % and the output stage 10 % of it (design review, E5), and the pair path's part falls with the gain, so the filter at the last copy of the DC path is the next step (doc/failures/vi_converter-dc-path-last-copy.md, not built). The row stays missed.

