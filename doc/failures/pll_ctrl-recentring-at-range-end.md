# pll_ctrl re-centring at the end of a stored offset

In the drift case of the logic bench (ring 0.4 % faster at N = 12), the offset stored for N = 8 already sat at 0, so the common re-centring step could not move it and it stayed at 0 while the others moved by six steps. Only the working offset reaching its end asked for a new start-up search, so that N would have stayed off by 0.4 % without a flag. The request is now raised when any stored offset reaches either end. The run that showed it was `build/bin/logic_bench nstep`.
