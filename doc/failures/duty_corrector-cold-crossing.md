# Duty corrector at slow transistors, 0.665 V and -40 C

## What was seen
The duty bench at the ss-cold crossing (`signoff sim signoff/pll.toml duty --corner ss --at vdd=0.665 --at temp=-40 --at wire_scale=1.0`, run dutyx-ss-cold, schematic) held seeds 1 to 7 within 49.3 to 51.1 %, and the runs without mismatch at 49.7 to 50.2 %. At seed 8 and 4 GHz the tile read 59.1 % and then 38.0 % in the two last 4 ns spans from the 45 % input, and 42.7 % and then 55.7 % from the 55 % input, with vc at 0.362 and 0.355 V. The same seed at 2 GHz settled at 50.1 and 50.2 %. The bench stopped there with duty_min_pct 38.04 and duty_max_pct 55.73, so the duty rows would be missed at this crossing. Its 2 GHz runs of seeds 5 and 8 stalled once and ran at the second attempt with a 5 ps step.

## Cause
Not found yet. A swing of 21 % between neighbouring 4 ns spans while vc barely moves points at the skew stage or the sense amplifier leaving its working range at this seed, rather than at the integrator's slow settling, but no run has looked inside.

## What is open
Read the seed's waveforms (the run folder keeps its deck), and check the skew stage's starving devices and the sense amplifier's headroom at 0.665 V and -40 C under that seed's draws. The crossing is not a row of the specification, but the duty rows must hold there for the block to be done.
