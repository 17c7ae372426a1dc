# pll_ctrl failed neighbour held

In the marked-code case of the logic bench, slips were forced while the background search read the neighbour icp16 + 8. The read stopped at the first slip and the code was marked, but the loop stayed on that code while the sequencer stepped past the neighbours outside the bounds and halved the step, because only the next neighbour read changed the codes. The search now returns to its current code after every neighbour, so a code that slipped is left on the next reference edge. The run that showed it was `build/bin/logic_bench n16` (4 cycles on the marked code after the slips). With the mark test disabled in a copy, the same case counts 50600 cycles on the marked code, so the case does detect a search that ignores the marks.
