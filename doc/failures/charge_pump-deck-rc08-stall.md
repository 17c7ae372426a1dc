# Charge pump deck stalls at R and C of 0.8

## What was seen
At ss with R and C at 0.8 the charge pump's block deck (`benches/charge_pump.sp`) stops at 6.98 ns with "timestep too small" at the branch of the vdn_p source, in the run at code 96 with vctrl at the top of the window, 0.5 ns after pump_en falls. The currents of that run were measured before the stall, and the leakage of that run is lost (run folders xing-charge_pump-ss-rc08 and me-cp-rc08).

## Attempts
Attempt 1: `xmu=0.3` on the trapezoidal rule. The run at R and C of 0.8 still stalled (four times), and the plain ss run, which passes without it, stalled too (run folders me-cpx-rc08, me-cpx-ss).

Attempt 2: `reltol=1e-4`. The run at R and C of 0.8 finished with the same currents (match 4.47 %, leakage 2.16 nA, compliance 14.9 %), but the plain ss run stalled once and the ff run eight times (run folders me-cpr-rc08, me-cpr-ss, me-cpr-ff). Gear at order 2 stalled at R and C of 0.8.

## What is open
The stall is numerical, a step at pump_en's fall that the solver cannot take at one setting for every corner. A run that retries a stalled point at a tighter reltol inside the deck's control loop is the next thing to try. The deck is a block deck of the crossings, not a sign-off bench, so the loop and mismatch benches are not affected.
