# Ring phase noise set by the V-to-I

## What was seen

The model's jitter estimate was 20 to 23 ps against the 5 ps row, and the free-running ring's phase noise in it about -62 dBc/Hz at 1 MHz from 4 GHz, some 20 dB worse than a ring of this power. The current noise into a held ring phase (the characterisation's ring_noise deck) was 26000 pA^2/Hz at tt, far above the starving devices' own thermal noise.

## Cause

Almost all of it came from the converter. Every device upstream of the starving mirrors reached the ring multiplied by the current gain behind it, and several ran at a few uA near weak inversion. A per-device .noise breakdown (summary count on the noise command) of the ring_noise deck with the real bias block, band 8, offset 128, gain 128, p0 rising through the PMOS starving device (756 uA held), tt, gave these shares of the relative current noise S_i/I^2:

| Source | 1 MHz | 10 MHz |
|---|---|---|
| total (1e-15 per Hz) | 110.7 | 85.0 |
| fixed current (2-fin pass device, its amplifier, 60 kOhm) | 36 % | 40 % |
| 300 kOhm half divider, which set both amplifiers' target | 16 % | 19 % |
| offset pole resistor, 1 MOhm | 13 % | 1 % |
| band reference diode, band cells, DAC diode and copy | 17 % | 21 % |
| output diodes and the vbp mirror (40/3 into the ring) | 9 % | 9 % |
| pair, tails, loads and return mirror | 6 % | 8 % |
| ring's own devices | 0.2 % | 0.3 % |

Noise on vbn and vbp moves all three stages together, so it is a frequency modulation that the loop does not remove above its bandwidth.

## Fix

- The fixed current is a copy of the bias block's current on 200 nm devices, in place of the 2-fin pass device and its amplifier, through a 250 kOhm, 16 pF filter (40 kHz) with its capacitor to vdd. Above the pole the bias block, the copy diode and the filter resistor no longer reach the ring. The copy does not follow vdd, and the supply tracking resistor supplies that share instead (see the failure note on supply overtracking). Without the filter the noise at tt was 57.5e-15 per Hz at 1 MHz and 53.2e-15 at 10 MHz, mostly the bias block's own devices, and the ring moved 0.27 % for 10 mV on vdd at 10 MHz.
- The half divider now sets only the offset, at a sixth of the band reference current, behind the offset's 1 MHz pole.
- The offset pole is 125 kOhm with 1.28 pF, still 1 MHz, with a fast_settle switch eight times wider.
- The band path carries about four times the current (band reference about 100 uA at tt, DAC diode 192 fins, copy 256 fins), so its devices' relative noise is lower.
- The output stage carries four times the current at the same density (96n/144p diodes, ring ratio 10/3 in place of 40/3), and the pair's difference is copied at 4 to keep the gain.
- The bias block's vref capacitor is 8 pF in place of 2 pF (pole 400 kHz), because vref noise reaches the ring through the pair.

## Figures

Relative current noise into p0, the same deck and point (schematic, tt, scratch runs in build/vi/noise), in 1e-15 per Hz:

| Frequency | Before | After |
|---|---|---|
| 10 kHz | 1081 | 392 |
| 100 kHz | 213 | 50.7 |
| 1 MHz | 110.7 | 16.5 |
| 10 MHz | 85.0 | 12.9 |

The noise part's model run on the circuits of 19:23 (a 4 MOhm, 4 pF filter, which has the same noise above its pole, and the bias block before its start-up change) gave a jitter estimate of 10.8 ps at tt and 13.8 ps at ss, against 31.4 ps for the earlier circuits under the same method (model, build/noise/run_tt and run_ss).

Attempt 1 (jitter row, 5 ps): the changes above lower the ring's current noise by 8.2 to 8.4 dB from 1 to 10 MHz, and the model's estimate falls to 10.8 ps at tt. The row is still missed. To reach it, the relative frequency noise above 1 MHz must fall about five times more.

## What is open

The pair and its return mirror are now 42 % of the white noise (loads, return mirror and the 11 kOhm degeneration at gain 128), the band reference diode 10 %, the DAC diode and copy 13 % and the output stage 16 %. The pair's share falls only with more tail current at a smaller copy ratio, which moves the gain codes and the pair's mismatch, so it was left. Below the 40 kHz filter pole the filter resistor sets the noise, which the loop suppresses.
