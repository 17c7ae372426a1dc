# Ring range lost at the passive crossings

## What was seen

With slow transistors and R and C at 0.8, the ring bench gave a lowest frequency of 2.293 GHz, over the 2.0 GHz limit of the range row. The bias current is Vgs over a resistor and every phase carried an ideal 100 fF capacitor, so the frequency at fixed codes went as 1/(R*C). The passives alone spread it 2.25 to 1 between R and C at 0.8 and at 1.2, and the sixteen bands at 9 % with a 15 % offset span reach only about 4.2 to 1 at one corner.

## Fix

The phase load is now the drain capacitance of devices held off (4000 fins of each type on each phase), which does not follow cap_scale, so only the resistor spread is left. At a fixed current, drain loads spread 1.25 to 1 from ss to ff, against 1.44 to 1 for gate capacitors and 1.13 to 1 for an ideal capacitor (scratch ring driven from an ideal current, 400 uA, at tt, ss and ff).

The band and offset current is now half of vdd across resistors, held there by two small amplifiers in the converter, and no longer a copy of the bias current. Its resistor dependence is exactly 1/R, where Vgs over R went as about 1/R^1.4 because Vgs rises with the current, and it follows vdd, which cancels the ring's 1/vdd delay. Band currents are 10 % apart with a 16.4 % offset span, which leaves 3 % of offset room each way at every frequency and reaches 4.9 to 1 in current at one corner. The frequency rises more slowly than the current in the upper bands, so the ring bench measured 3.9 to 1 at tt.

## Runs

Scratch oscillator runs (schematic, band 0 at offset 0 and band 15 at offset 255, vctrl at vref) before the last current scaling gave a band-0 spread of 1.73 to 1 over tt, ss, ff, both passive crossings and both supply and temperature crossings, against 3.0 to 1 estimated for the first cut.

The ring bench (`pllbench ring`, schematic, vctrl at vref) then gave these figures with the sixteen-band converter.

| Case | f_low_ghz | f_high_ghz | overlap_min_pct |
|---|---|---|---|
| tt | 1.353 | 5.262 | 25.2 |
| ss | 1.288 | 4.601 | 24.8 |
| ff | 1.569 | 6.301 | 25.9 |
| ss, R and C at 0.8 | 1.850 | 5.698 | 24.6 |
| ff, R and C at 1.2 | 1.076 | 4.590 | 27.6 |
| ff, 0.665 V, 125 C | 1.707 | 6.217 | 24.3 |
| ss, -40 C | 1.159 | 4.288 | 26.4 |

The worst cases leave 7.5 % below 2.0 GHz (ss with R and C at 0.8) and 7.2 % above 4.0 GHz (ss at -40 C) on the schematic. An extracted ring runs slower than its schematic, so the bands must be centred again once the ring is drawn.
