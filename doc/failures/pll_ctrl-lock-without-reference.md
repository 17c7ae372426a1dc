# pll_ctrl lock flag without a reference

With the reference stopped, the logic bench found `lock` still high although `loss_of_ref` was set and `pump_en` was low. The lock flag is a flip-flop of the reference domain, which has no clock while the reference is stopped, so it cannot fall until the reference returns. The output is now gated by the loss-of-reference flag of the feedback domain, so it falls on the same fb edge as `pump_en`. The run that showed it was the reference-stop case of `build/bin/logic_bench n16`.
