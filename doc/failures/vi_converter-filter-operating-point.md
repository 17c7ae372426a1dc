# Operating points with a filtered fixed current

## What was seen

With the fixed current filtered through 4 MOhm and 4 pF, the V-to-I bench at tt gave a worst offset DNL of 148 LSB under mismatch and a superposition error of 204 %, against 33 LSB and 38 % with the earlier converter. In seed 4 the bit weights summed to three times the measured full scale in all three chains.

## Cause

The offset sweep is a DC sweep from code 0. Its first point, a fresh operating point, left the filter's output node 11.6 mV above its solution (0.2458 V against 0.2342 V at every later point of the same sweep), so the fixed current at code 0 was about 6 % low and every bit weight, taken against code 0, carried that error. With ngspice's default tolerances the search stops on a 4 MOhm node that far from its solution. With abstol 1e-15 and reltol 1e-5, or with the resistor at 2 MOhm or less, the first point was right. The earlier ring-bench error at band 14, offset 255 under a .nodeset was the same effect.

## Fix

The filter is 250 kOhm and 16 pF (40 kHz). Its noise above the pole is the same as with 4 MOhm and 4 pF, because that goes as 1/(R*C^2). With 1 MOhm and 8 pF seed 4's first point equalled the later ones, but seeds 1 and 6 failed their DC sweeps part way ("timestep too small" at one code), and both ran through at 500 kOhm and 250 kOhm. The V-to-I bench at tt on the committed netlist gives a worst DNL of 62.6 LSB and a superposition error of 59 %.

## What is open

At 250 kOhm the bench still loses seed 13 to a failed DC sweep, so it fails, and the DNL is worse than the 33 LSB of the earlier converter, probably because the fixed current now passes two more mirrors that the mismatch draw reaches (in the earlier converter the fixed current was set by an amplifier subcircuit, which the bench does not perturb). In the 4 MOhm run, seeds 11, 13 and 14 left the band-0 chain with under 2 uA. Taking the filter out let every seed through but moved the ring 0.27 % for 10 mV of supply ripple at 10 MHz and raised the noise at 1 MHz from 16.5 to 57.5e-15 per Hz (tt), and the ring bench at ss with R and C at 0.8 still stopped (band 2, offset 0), so the filter stays.

The 62.6 LSB and the lost seed 13 came from the bench's assembly of bit weights and its solver tolerance, not from the filter (see the note on offset DNL under mismatch read from wrong operating points). At the default tolerance the DC points still left the 250 kOhm node 3 to 5 mV off in some draws, which the bench's two-way sweep now catches.

## Runs

Seed 4 of the V-to-I bench at tt with the filter resistor at 4 MOhm, 2 MOhm, 1 MOhm and 400 kOhm, and at 4 MOhm with tight tolerances (build/vi/seed4). Seeds 1 and 6 at 1 MOhm, 500 kOhm and 250 kOhm (build/vi/seed1). The bench's figures with the final filter are in the datasheet.
