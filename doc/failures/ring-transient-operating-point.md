# Ring runs that start from the transient operating point

## What was seen

At slow transistors, 0.665 V, -40 C and R and C at 1.2 (run xing-ring-ss-cold), the ring bench printed a least band overlap of -10.53 %. Two of its oscillator runs, band 5 and band 8 at offset 255, read 1.901 and 2.435 GHz. Their logs show that dynamic gmin stepping, true gmin stepping and source stepping all failed, followed by "Note: Transient op started" and "Note: Transient op finished successfully". The bench took both figures without a word. Earlier ring runs at ss, at ss with R and C at 0.8 and at ff, 0.665 V and 125 C hold such runs too, where the figures happened to read right.

## Cause

When ngspice finds no DC operating point, it runs a short transient from zero and starts the analysis from its end. That end is no DC solution for the V-to-I's slow nodes (the 40 kHz band reference filter among them), so the ring runs at another current for the whole 3 to 6 ns run. The same decks run by hand with node sets from a neighbouring band's operating point converged in gmin stepping and read 1.996 and 2.552 GHz (folder xings-opcheck).

## Fix

- The ring bench's oscillator runs (`oscillate()` in the bench command, which the ring, tuning, V-to-I and loop benches share) check the run log for "Transient op started" and refuse such a run.
- A refused run is run again in a folder of its own (`_nodeset1`, `_nodeset2`), with node sets from the initial solution of the two nearest codes that did converge. The code-word nodes are left out of the node sets. If both fall back too, the run is tried at node shunts of 30 and 3 GOhm (`_shunt1`, `_shunt2`). When every retry falls back, the run fails with a plain message and gives no frequency.
- Node sets and shunts are bench aids in the generated setting or the control block. No block changed.
- The model characterisation's oscillator runs use their own deck and their own run code. They now fail plainly on a run that started from the transient operating point, without retries. None of the stored model runs at tt, ss, ff and ss with R and C at 0.8 had such an oscillator run.

## Runs

Run ringop-ss-cold repeats the crossing (schematic). Both runs fell back again and converged at their first retry, seeded from band 5 at offset 0 and band 8 at offset 0, and read 1.996 and 2.551 GHz. The least overlap is 32.01 % (bands 3 and 4), and the range ends (1.148 and 4.226 GHz) did not move. Runs ringop-tt, ringop-ss and ringop-ff repeat the sign-off corners with wire_scale at 1, each with R and C at the corner's value, 0.8 and 1.2 (schematic). Every ring row is met at every one of them, and the figures equal those of runs ring-tt, ring-ss and ring-ff, except the least overlap at ss with R and C at 0.8 (37.46 % against 37.463 %). Two runs at tt with R and C at 0.8, band 2 and band 4 at offset 0, fell back and converged at their first retry. They read 1.881 and 2.268 GHz, where the same runs from the transient operating point had read 1.870 and 2.255 GHz (run wires-ring-tt), so the error was about 0.6 % and did not reach a band end or the least overlap there. At ss with R and C at 0.8, band 8 at offset 0 fell back in a run that also stalled, and its stall retry converged.
