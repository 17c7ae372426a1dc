# Ring runs stop at fast transistors, -40 C and R and C at 1.2

## What was seen

With fast transistors, -40 C and R and C at 1.2, oscillator runs of the ring bench stopped with "Timestep too small". With the first converter the message named the bias block's vbp node and the case was band 4 at offset 255, and the control-window run at ff had a NaN operating point at the pair's sources. With the sixteen-band converter the message names gain0. Either node is the first unknown of its deck, and every node was NaN when the run stopped, so the name is no clue to the cause. Most failures were at the operating point ("initial timepoint"), which no smaller step cures, and the failing code moved with every change of the converter.

## Cause

While the operating point is sought, the solver can reach the bias block's start-up state, where the core carries no current and the kick path (vkick high, vkickb low) drives vsense. In that state ibias_vi is zero, and every node that only the bias current defines floats: the outputs of the converter's two amplifiers, the ring (no current in vbn), and the drains of the band cells' sinks. Under fast transistors at -40 C the leakage that is left is about 1e-15 A, and the solver could not leave that state. With an ideal current source in place of the bias block, every failing deck converged, and with the real bias block they converged once the search started with the start-up idle.

## Fix

- The floating nodes in the converter now have DC paths (failure note on the converter's decode nodes), and 10 MOhm from vdd to ibias_vi keeps about 40 nA in the converter's tails while the bias is dead. Band 14 at offset 255 still failed at its operating point with the real bias block and converged with an ideal source on ibias_vi, or with this resistor.
- The oscillator decks start the operating-point search with `.nodeset v(xbias.vkick)=0 v(xbias.vkickb)={vdd}`, the start-up's idle state at every corner. It guides only the search and does not move the operating point that is found.
- The oscillator deck's shunt from every node to ground is 10 GOhm instead of 1 TOhm (the V-to-I deck's is 1 GOhm). With 1 TOhm, band 6 at offset 255 with fast transistors and R and C at 1.2, and band 8 at offset 0 with slow transistors at -40 C, still failed at their operating points. With 1 GOhm the first ran and band 0 at offset 0 at slow transistors and -40 C failed instead, which 10 GOhm cleared. This is a numerical aid and leaves the fault in the bias start-up open.

Two kinds of stall remain apart from these. A run can still stall part way (not at its operating point) at this crossing, and each one seen so far ran through when the bench ran it again with a largest step of 1 ps, which the bench does by itself. The start-up of the bias block could be changed so that the solver cannot stop in it (for example a weak resistor start current in place of the kick detector), but the bias block also feeds the pump and was left as it is.

## Runs

Band 4 at offset 255, band 4 at offset 0 and band 14 at offset 255, each of which failed at its operating point in one version of the converter, converge with the fixes above (operating points of the failing decks on the schematic). The ring bench at this crossing was run again with them.
