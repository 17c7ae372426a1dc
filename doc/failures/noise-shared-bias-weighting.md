# Ring noise from the shared bias weighted as independent node noise

The jitter estimate took the current noise into one ring phase, with the three phases held at eight points of a cycle, and weighted it as three independent node sources: the white part by the ISF's rms (1.55) and the flicker part by the ISF's mean (0.044). A per-device breakdown of that noise at tt (ngspice `.noise` with a summary count, build/noise/breakdown, schematic) showed that 99 % of it came from the V-to-I and the bias, and under 1 % from the ring's own devices. Noise on vbn and vbp moves the current of every stage at once, so it is a frequency noise of the whole ring. Its flicker part was weighted by 3 × 0.044² = 0.006 against 3 × 1.55² = 7.2 for its white part, which held it about a thousand times too low, while the white part came out within about 1.5 dB of the frequency-noise figure only by chance. The node flicker had a fault of its own: the NMOS and PMOS halves of a cycle entered one mean, where their ISF signs cancelled, although they are independent devices.

The characterisation now measures the two parts apart:

- A transient with 1 uA steps into vbn and out of vbp gives the ring's frequency against each gate voltage (25.7 and -21.0 GHz/V at tt).
- At each held point a first `.noise` takes the output fm_vbn · v(vbn) + fm_vbp · v(vbp), which is the ring's frequency noise from the whole bias chain, with the bias block itself in the deck rather than a noiseless current source.
- A second `.noise` holds the ring's gates on noiseless copies of the same voltages and takes the current into p0, which leaves the stages' own devices alone. Their flicker is weighted by the ISF's mean over the window of the device that conducts (the sign of the held current), and the two sides add in power.
- Each fitted spectrum is raised where needed to lie on or above the simulated density from 100 kHz to 125 MHz, so a fit never lowers a source.
- Bias noise near three times the ring frequency folds down to the offset. Twice the density there is added to the white floor (8 to 30 % of it over the corners).

The model adds the bias part as S_phi = (white + flicker / f) / f², with no stage count or ISF weight (`ring_bias_frequency_noise`, model/src/noise.cpp), and the node part through the ISF as before. The tests in model/tests/test_noise_bounds.cpp check both against closed forms.

On the same circuits (build/noise/run_tt_1905, noise re-characterised with circuits/ as of 19:05, loop parameters from the 16:46 tt characterisation) the corrected estimate is given under Attempt 1 in noise-jitter-row.md.

## Operating point with the bias block in the deck

With the bias block in the ring noise deck and rshunt at 1 TOhm, the operating point failed at ss, 0.665 V and -40 C at the sixth held point (p0 low, p1 and p2 near the middle), through gmin and source stepping ("Transient op failed, timestep too small", build/noise/cross_ss_cold). The same point converged with the noiseless current source. With rshunt at 10 GOhm, as the oscillator bench uses, it converges, and the densities at tt change by under 0.05 %.

The pump noise deck failed the same way at ss, 0.665 V and -40 C with the pump as it now stands (build/noise/cross_ss_cold, pump_noise), and converges with rshunt at 10 GOhm too. Its density at tt moved by under 0.001 %.

## Sources the decks left out

Both noise decks took their bias from a noiseless current source, so the bias block's own noise never reached the estimate. The ring noise deck and the pump noise deck now hold the bias block, and each checks that the block gives the current the other runs used (within 1 %). With it, the pump's output noise with both sources on rose about 4.7 times near 10 MHz at tt (build/noise/proto/pump_tt), mostly from the bias block's mirror devices and the pump's bias input. The ring noise was also taken at the middle band (band 8, 2.9 GHz at tt) and scaled to 4 GHz as a relative noise. It is now taken at the band that makes 4 GHz at N = 16 (band 12 at tt), where the V-to-I carries more current and its relative noise is about half (build/noise/run_tt against build/noise/model-tt, fold-down left out of both).
