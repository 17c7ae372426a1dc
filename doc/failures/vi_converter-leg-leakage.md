# Offset steps backwards at ss from leg switch leakage

## What was seen

The V-to-I bench at ss (0.665 V, 125 C, R and C at 1.2) gave a worst offset DNL of 3.6 LSB and a smallest step of -2.6 LSB over its 20 seeds, with every seed's sweep agreeing in both directions. The bad steps sat at the carries into codes 64 and 128 in 13 of the 20 seeds, with the same value in all three chains of a seed. At tt the same circuit gave 1.14 LSB and a smallest step of 0.42 LSB.

## Cause

Each offset leg has an LVT switch at its bottom, sized with the leg (128 fins for the MSB). At 125 C an open switch, with about half of vdd across it, leaks a fair share of an LSB (47 nA at ss), and the 64-fin and 128-fin switches leak several LSB. Without mismatch the leakage of the open legs goes with their widths and adds a straight line. A 15 mV draw moves each switch's leakage by about half, so the upper carries step by a few LSB either way.

## Fix

The leg switches are RVT. Seed 15's sweep at ss went from a step of -2.6 LSB at code 127 to +0.6 LSB, and its full scale moved from 8.72 % to 8.98 % of the code-0 current (band 8, build/vi3/leak, schematic). The V-to-I bench at ss then gives a worst DNL of 0.83 LSB and a smallest step of 0.52 LSB over its 20 seeds, all of which converged (build/vi3/vi_ss2, schematic).

The same change raised the bench's frequency at 125 C, band 8 and offset 128 at ss from 2.455 to 2.501 GHz, while -40 C stayed at 2.405 GHz, so the drift at ss went from 2.09 % to 3.98 %. The leakage had lowered the hot frequency, but how it did so (the offset amplifier at its limit with the extra leg current is one possibility) was not traced. This is open.
