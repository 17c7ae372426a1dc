# Operating point lost at some band codes

## What was seen

With the sixteen-band converter, the ring bench stopped at slow transistors with R and C at 0.8 (band 14 and band 4, offset 255) and at fast transistors with R and C at 1.2 (band 8, offset 0). Each run failed at its operating point ("Timestep too small; initial timepoint", every node NaN), and running it again with half and a quarter of the largest step failed the same way. The control-window run at the low end (band 8, offset 128, vctrl = 0.15 V) failed the same way at tt, while a DC sweep of vctrl from vref down to 0.1 V reached every point, so an operating point existed and the solver could not find it from a cold start.

The message named the node gain0 in every case, and the earlier bias-node reports named xbias.vbp. Each is the first node of its deck, so the name says nothing about the cause.

## Cause

Two kinds of node had no DC path in some state that the solver passes through.

- The bias block passes through its zero-current state while the operating point is sought. There, ibias_vi carries no current, the tails of the converter's two amplifiers are off, and the amplifier outputs (the gates of the PMOS pass devices and their copies) were held by nothing but leakage. With no current in vbn, every node of the ring is held by leakage as well, about 1e-15 A at -40 C. With an ideal source in place of the bias block, the same decks converged.
- Each band cell is switched by its own series and parallel switches, which decode band >= k. Where two switches in series are both open, the node between them is held by 0.15 fF of wire and the leakage of two off devices (about 1e-15 A at -40 C). While the bias is dead, the drain of an open cell's sink floats the same way.

## Fix

- Each amplifier output rests at vdd through 100 MOhm, which turns the pass device off while the bias is dead and costs under 4 nA of the output.
- 10 MOhm from vdd to vbn keeps about 40 nA in the ring (under 0.2 % of the least band current), so the ring's nodes stay defined.
- A 10 MOhm resistor ties each node between two series switches to dac (17 resistors), and another ties each sink's drain to vss (15). With the upper switch open and the lower one closed, the first passes at most about 20 nA into an open cell, and the second passes about 20 nA beside a closed cell's sink, each under 0.1 % of the band current.

With these, the failing operating points converge (operating points of the failing decks on the schematic: band 4 at offset 255 with slow transistors and R and C at 0.8, band 8 and band 5 at offset 0 and band 4 at offset 255 with fast transistors and R and C at 1.2, and the control window's low end at tt and high end at ff). Each fix was added after the one before it still left a failing code. Band 4 at offset 255 with fast transistors and R and C at 1.2 is the case that stopped the first converter.
