# Offset step too large and not monotonic

## What was seen

The first converter added a fixed offset current from the bias, so one step was a larger share of the frequency where the band current was small: 0.19 % of 4 GHz at ff and 0.105 % at tt, over the 0.1 % that a background step may move the ring. The lower nibble was scaled by four single devices from a 1/16 copy of the bias, so under 15 mV of threshold mismatch a device error was a whole share of its bit, and the DAC stepped backwards at every sixteenth code in about half the seeds. A fixed offset copied to every N was also twice the share of the frequency at N = 8 that it was at N = 16.

## Fix

The offset current is now set by resistor ratios. An amplifier holds the top of eight binary resistor legs (5.84 MOhm for the LSB down to 45.6 kOhm for the MSB) and one always-on 2-LSB leg at half of vdd, and the current of its PMOS pass device is copied into the band reference beside the fixed current (half of vdd over 60 kOhm). The band cells copy that sum, so one offset step is the same share of the ring current at every band, corner and N. Each leg's switch is sized with the leg, so the on-resistance is the same share of every leg, and device mismatch moves only the amplifier's offset and the two copies, which scale every step alike. Full scale is 16.4 % of the fixed current, about 0.06 % of the ring current a step.

The offset copy's gate passes 1 MOhm and 160 fF (1 MHz at nominal passives, 0.7 to 1.6 MHz over them), and fast_settle closes a switch across the resistor.

## Runs and what is open

The V-to-I bench (`pllbench vi`, schematic) first measured the offset current at bands 0, 8 and 15 by DC operating points at code 0, at each bit alone and at code 255, assembled the transfer from the bit weights, and checked the assembly against the simulated code 255. Without mismatch at tt, one step moves the ring by 0.055 %, 0.050 % and 0.043 % at bands 0, 8 and 15.

Under 20 seeds of mismatch at tt the transfer is not a sum of bit weights: the assembled code 255 missed the simulated one by 5 to 24 % of full scale in most seeds, with the same sign in all three chains of a seed, so the error sits in the shared offset path. The pass device and its copy run from 0.12 uA (code 0) to about 15 uA (code 255), so a threshold offset between them gives a copy ratio that changes with the code. The bench's assembled transfer then read a worst DNL of 33 LSB and a smallest step of -23 LSB. That reading was the bench's own (see the note on offset DNL under mismatch read from wrong operating points): the copy is a rising function of the exact leg current, and simulated codes rise at every step.

With the bench simulating each code it judges, the converter of the mirror changes in the note on ring current spread under device mismatch gives at tt a worst DNL of 1.14 LSB and a smallest step of 0.42 LSB over its 20 seeds (V-to-I bench, schematic, build/vi3/vi_tt5), so the DAC is monotonic. The pass-to-copy ratio still sets the size of a step in each seed: the offset's full scale at band 8 ran from 5.5 % to 31 % of the code-0 current against 15.8 % without mismatch, and the largest step reached 0.91 % of the ring frequency at the low band (seed 13, whose code-0 current is an eighth of its value without mismatch) and 0.15 % at band 8, over the 0.1 % that a background step may move the ring. Steering each leg between the copy and a dump at a constant pass current, or taking the leg current into the band reference without a copy, would hold the step. This is not done.
