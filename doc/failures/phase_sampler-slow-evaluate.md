# Phase sampler slow evaluation

With one fin on the evaluate device and three fins on the shared switch, the tt run at tclk_ps=146 read 011 instead of 010. The shared node top sags while clkb is high and must recharge at the edge, so y rose only to 0.3 V in 15 ps. The next phase edge then reached d, pulled x high and stopped the evaluation, and the old state was kept. The evaluate device was given two fins and the shared switch six, which brought clk-to-q to 27 to 30 ps and all six positions to the right state at tt.
