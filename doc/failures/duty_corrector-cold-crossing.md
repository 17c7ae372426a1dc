# Duty corrector at slow transistors, 0.665 V and -40 C

## What was seen
The duty bench at the ss-cold crossing (`signoff sim signoff/pll.toml duty --corner ss --at vdd=0.665 --at temp=-40 --at wire_scale=1.0`, run dutyx-ss-cold, schematic) held seeds 1 to 7 within 49.3 to 51.1 %, and the runs without mismatch at 49.7 to 50.2 %. At seed 8 and 4 GHz the tile read 59.1 % and then 38.0 % in the two last 4 ns spans from the 45 % input, and 42.7 % and then 55.7 % from the 55 % input, with vc at 0.362 and 0.355 V. The same seed at 2 GHz settled at 50.1 and 50.2 %. The bench stopped there with duty_min_pct 38.04 and duty_max_pct 55.73, so the duty rows would be missed at this crossing. Its 2 GHz runs of seeds 5 and 8 stalled once and ran at the second attempt with a 5 ps step.

The bench with one path a seed (run dd2x-ss-cold, schematic) ran all 20 seeds and gave duty_min_pct 48.62 and duty_max_pct 53.39, so duty_high is missed, with settle_change_max_pct 8.36. Seed 8, now fed 55 %, read 45.0 and then 53.4 % at 4 GHz.

## Cause
The corrector loop is unstable at this crossing for seed 8 and poorly damped for the rest. Seed 8 at 4 GHz does not settle but keeps a limit cycle of about 7.5 ns in which the tile duty, taken a nanosecond at a time, swings between 31 and 65 % while vc swings by only 11 mV (0.346 to 0.357 V). The 4 ns spans average part of that swing away, which is why the two readings look like a slow drift. Without mismatch the 4 GHz loop rings with a period of about 9 ns and still rings by about 0.4 % at the end of its 32 ns, and seeds 9, 12, 13 and 20 moved by 2.3 to 6.0 % between their last two spans.

The skew stage's gain is what changes. Over the first 12 ns of the 4 GHz run fed 45 % without mismatch, the tile duty moved about 0.86 % for each mV of vc at ss-cold, against 0.18 % at ss, 0.28 % at tt and 0.32 % at ff (runs dd2x-ss-cold, dd2-ss, dd2-tt and dd2-ff). The starving devices run near their threshold at 0.665 V and -40 C, where their current is steepest in vc, so the loop's crossover moves up against the poles of the averaging networks, and a seed that lowers the starving devices' drive further pushes it past its stability limit.

## What is open
The loop gain must be held down at this crossing without slowing the loop at ss. The likely way is to set the skew stage's gain by resistance rather than by the starving devices' threshold, for example with a resistor in series with each starving device. That is a circuit change, so it needs the duty bench at tt, ss and ff and at the four crossings again. Note also that a limit cycle whose 4 ns means stay within the rows would pass the bench, because the rows read span means; only settle_change_max_pct shows it.
