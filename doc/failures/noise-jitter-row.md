# Integrated jitter above 5 ps

The jitter row (model.jitter_rms_ps, at most 5 ps rms from 100 kHz to 125 MHz at 4 GHz, worst code inside the bounds) is missed at tt and ss. Nearly all of the ring's noise comes from the V-to-I and the bias as a frequency noise of the whole ring (noise-shared-bias-weighting.md). The stages' own devices alone would give about 1.3 ps, and the pump with the loop resistor gives 2 to 6 ps (Attempt 3). Every figure below is a model estimate from the schematic characterisation.

## Attempt 1

The estimate as corrected, on the V-to-I as it stood at 19:05 (fixed current from a 2-fin pass device copied at 4, 300 kOhm half divider, 1 MOhm offset pole resistor, 24n/36p output diodes at 40/3 to the ring). Noise characterised alone (build/noise/run_tt_1905) and merged into the 16:46 tt parameters, bounds from the tree at 19:35: 31.4 ps at tt. The old estimate on the same parameters read 24.5 ps. The cause is the mirror chain: a few uA of fixed current, with its pass device's flicker and the divider's thermal noise, reach the ring multiplied by the mirror ratios, about 27 dB above the ring's own devices.

## Attempt 2

The V-to-I part's changes from the noise breakdown: the fixed current became a copy of the bias block's current through a 4 MOhm and 4 pF filter near 10 kHz, the offset pole resistor fell to 125 kOhm with 1.28 pF, and the output diodes grew four times (ring ratio 10/3). Model bench at tt (build/noise/model-tt, circuits of 19:53): 9.01 ps. The ss model bench did not reach the model (it stopped in its feedback run). At band 8 and 10 MHz the bias's frequency noise fell about seven times (6.6e5 to 9.5e4 Hz²/Hz, `.noise` at the first held point, build/noise/proto/fm and build/noise/proto/rn), and at band 12 it is 6.6e-15 per Hz as S_f/f0². What is left is spread over the whole chain, and about half of it comes from the pair's path (loads, return mirror, tails, degeneration), which the loop needs fast and which no filter can reach.

## Attempt 3

The same V-to-I with the bias start-up then in the tree (20 MOhm pull-up and start resistor), and the pump noise deck given the bias block in place of its noiseless current, which the estimate had left out. Noise characterised alone at the band of 4 GHz and merged into the tt model bench parameters above (build/noise/run_tt_final, circuits of 20:54): 10.2 ps at tt, worst code zeta 3, icp16 12, gain 166, where the ring gives 8.5 ps and the pump with the loop resistor 5.6 ps. At ss, merged into the ss characterisation of 16:46 (build/noise/run_ss_b13): 11.5 ps. The pump's noise with both sources on rose about 4.7 times near 10 MHz, mostly from the bias block's mirror (nmp2, nmp8, r1) and the pump's bias input diode.

To meet the row, the bias's frequency noise must fall about 4 times in power at band 12 (from 6.9e-15 to about 1.7e-15 per Hz white, S_f/f0²) and the pump's bias noise about 3 times, or the loop must suppress them further. The stages' own devices leave room for both (about 1.3 ps).
