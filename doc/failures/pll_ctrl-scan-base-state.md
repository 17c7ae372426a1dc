# pll_ctrl delay scan base state

The delay scan found whole states of two delay codes (8 ps) at 4 GHz, where a state is 42 ps wide and should hold about ten codes of 4 ps. At the first boundary the samples flicker between the two states, and the scan took the state of the last sample as the new reference. When that sample still showed the old state, the next code differed from it in most samples and was read as the second boundary. The scan now takes as the new reference the state that differed from the old one, so the second boundary is found one state later. The run that showed it was the N = 16 start-up of the logic bench, with the trace on.
