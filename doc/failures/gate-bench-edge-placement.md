# Gate bench edge gates placed on another run's clk

The gate bench places the en of its five edge gates 2 ps before and after a clk edge, from the edges of an earlier run. Since the N step moved to a run of its own with one gate, the edges come from that step run, and the opening run with all nine gates follows. At tt with doubled wires (run gg2-tt, folder tt_wire_scale_2.0) the step run found its operating point only at the third attempt (1 GOhm shunts), while the opening run found it at the first (10 GOhm). fall0's en then crossed 21.5 ps before its falling clk edge instead of 2 ps, and fall1's 17.5 ps before instead of 2 ps after. The bench stopped on its check that each edge gate's en lands on the intended side of its edge.

A preset vctrl sets the ring's frequency, not its phase, and the phase at 30 ns follows from the operating point that the ring starts from. Two runs with other node shunts start from slightly different points and keep a different phase. Where both runs used the same shunts (run gg2-ss-w2), every en landed within 0.32 ps of its place, although the step run carries a lumped clk load in place of eight closed gates.

The opening run now starts with the step run's aids. If it needs others, the edge gates are placed again on its own clk and it runs once more with those aids.
