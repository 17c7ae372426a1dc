# Loop operating point at ff after the V-to-I change

With the V-to-I's filtered fixed current and the bias block's new start-up, the loop bench at ff (`signoff sim signoff/pll.toml loop --corner ff --at wire_scale=1.0`, run final-loop-ff) stopped in its operating-point deck (`benches/loop_analog.sp`). Gmin stepping, source stepping and the transient operating point all failed, with "trouble with node icp0".

The same deck converged by hand with either `option noopiter` or a node shunt of 10 GOhm in place of 1 TOhm. The deck now carries `rshunt=1e10`, as `benches/oscillator.sp` does. The shunt adds about 35 pA at vctrl, against the 4 nA leakage budget, and this deck holds vctrl with a source, so nothing of it reaches a loop figure. The leakage deck keeps 1 TOhm.
