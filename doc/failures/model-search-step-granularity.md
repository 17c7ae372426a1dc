# One search step for two axes of unequal weight

With the pump scale and the bound table from the tt and ss parameters, the loop needs only 12 to 33 µA of pump current, so icp16 lies between 8 and 33 and the bound sets are 3 to 11 icp16 codes wide while their gain ranges are about 100 codes wide. At tt, zeta 1, icp16 22 and gain 200 (fc 8.97 MHz, `build/model-part/scratch/steps` on the tt parameters of the integrator's model bench run), one icp16 code moves fc by 3.9 % and eight by 30 %, while one gain code moves it by 0.27 % and eight by 2.1 %. The background search used one step on both axes, from STEP (reset 8), which the plan sizes to move fc by about 6 %. At 8 it jumped across most of the icp16 range in one move and barely moved along gain, and the detector case's single step of 8 icp16 codes was a 30 % change, not one search step of the plan.

## Fix

STEP now holds an icp16 step in bits 7:0 and a gain step in bits 15:8. The search halves both when no neighbour is better, skips an axis whose step has reached 0 and stops when both have. The bound generator sets the reset values to the code counts that move fc at N = 16 by about 6 % at the middle of the bound sets (`search_steps` in `model/src/bounds.cpp`) and writes them into `rtl/pll_bounds.svh`. From the tt and ss parameters (`build/model-part/params/tt.txt` and `ss.txt`, the 16:37 model bench runs with the two bias-noise fields set to 0) it gives 1 icp16 code and 23 gain codes, and the bound sets and pump scale are unchanged. The model's search case writes the table's steps into STEP, and the detector case steps once along each axis and reports the smaller move.

## Attempt 1

The two steps above. All figures are from `build/bin/pll_model` (model, seed 1) with the table regenerated from those tt and ss parameters. The "before" runs use the same table with both steps set to 8, which is the behaviour of the single step of 8.

| Parameters | Steps (icp16, gain) | cal_jitter_ratio | case_low_start_jitter_ratio | case_detector_step_over_spread (no ripple, ripple) | Run |
|---|---|---|---|---|---|
| tt | 8, 8 | 1.219 | 1.227 | 0.43, 0.30 | `build/search/tt-before` |
| tt | 1, 23 | 1.227 | 1.226 | 0.11, 0.39 | `build/search/tt-after` |
| ss | 8, 8 | 1.058 | 1.057 | 0.082, 0.27 | `build/search/ss-before` |
| ss | 1, 23 | 1.057 | 1.055 | 0.0042, 0.27 | `build/search/ss-after` |
| tt, supply response at 0.1 % | 8, 8 | 1.146 | 1.239 | 0.43, 0.12 | `build/search/tt01-before` |
| tt, supply response at 0.1 % | 1, 23 | 1.026 | 1.239 | 0.11, 0.092 | `build/search/tt01-after` |

calibration_jitter (1.10 at most) still reads 1.23 at tt. The step no longer sets it. Under 10 mV of ripple at 10 MHz the detector readings rank opposite to the jitter in all 10 pairs at tt, so the search from the highest bandwidth walks down to 18/154 with either step (model-calibration-ripple.md). With the supply response at the plan's 0.1 % (`build/model-part/params/tt_supply01.txt`), the readings rank opposite in only 2 pairs, and the new steps bring the ratio from 1.146 to 1.026.

At tt the search from the lowest bandwidth ends on or next to its starting code 18/152 in every run, and case_low_start_jitter stays at 1.23 to 1.24. One 6 % step moves the mean reading by only 0.1 to 0.4 of its spread over four readings, against the 1 that case_detector_step asks for, so a single reading of each neighbour cannot tell the better code apart. The old figure of 0.43 came from a step of 30 %. This row waits for a detector whose reading resolves one search step, and it is open.

A reading now makes 16 passes over a span held for the whole search, and one step moves it by more than its sigma at tt, ss and ff (model-detector-reading-spread.md).
