# Background calibration with supply ripple

calibration_step (the largest PFD error over a background search, 10 mV of ripple at 10 MHz, 40 ps at most) read 105 ps at tt in the model bench run build/signoff/integrator-model-tt, with the placeholder bound table. calibration_jitter (1.10 at most) passed there.

The figures were taken apart on the tt parameters of that run (`build/model-part/scratch/search`, seed 1), with the zeta 0 bound of the first tt and ss table (icp16 25 to 33, gain 164 to 246) and the search started from its highest-bandwidth code 33/246. The ripple-only rows hold the loop on one code for 5 ms with no search.

| Run | Largest PFD error (ps) |
|---|---|
| search, ripple and noise (the row, `pll_model`) | 233.5 |
| search, ripple, no noise | 132.4 |
| search, no ripple, no noise | 2.1 |
| search, noise, no ripple | 92.5 |
| no search, ripple, no noise, at 33/246 and at 25/166 | 102.2 and 126.3 |
| no search, noise, no ripple, at 33/246 and at 25/166 | 97.8 and 116.7 |

The background steps themselves add about 2 ps, and about 6 ps on top of the ripple (132.4 against 126.3 ps at the code where the search ends). The ripple alone gives 102 to 126 ps because the ring with its V-to-I moves 0.67 % for 10 mV at 10 MHz in this characterisation, against the plan's 0.1 %. The rest is the ring's random phase error (model-nstep-ring-noise.md).

The search ended on the lowest-bandwidth code (25/166), whose jitter with ripple is 100.7 ps against the grid's best 83.3 ps, so calibration_jitter read 1.21. The detector readings rise with the bandwidth under this ripple (ordered against the jitter in all 10 pairs), because the ripple's wander spans several sampler states over the detector lag of 16 edges and the difference wraps.

With the supply response scaled to the plan's 0.1 % in a copy of the tt parameters (build/model-part/params/tt_supply01.txt), the ripple alone gives 15.2 and 18.8 ps, the search without noise 19.5 ps, and the search with noise 106.1 ps, ending at 29/246 with a jitter ratio of 1.052.

## Attempt 1

The pump scale over N and the tt and ss bound table. `build/bin/pll_model` on the tt parameters gave cal_step_error_ps 233.5 and cal_jitter_ratio 1.21.

## Attempt 2

The same with the crossings taken against nominal R and C. `pll_model` gives cal_step_error_ps 229.1 at tt and 236.7 at ss, and cal_jitter_ratio 1.22 at tt and 1.06 at ss. Both rows wait for the ring's supply rejection (0.67 % against 0.1 %) and its random jitter. At 0.1 % and without noise the step row would read 19.5 ps.

## Attempt 3

No change in the model or logic. The model bench at ss with R and C at 0.8 on the circuits in the tree at 19:45 (build/model-part/model-ss-rc08, schematic), where the supply response is 0.51 % for 10 mV at 10 MHz and the ring's noise is lower, gives cal_step_error_ps 109.2 and cal_jitter_ratio 1.14. The detector readings follow the jitter in all 10 pairs without ripple and in 1 of 10 with it.

## Attempt 4

No change in the circuits or the logic, and the model as in the jitter row's Attempt 4. Model bench runs model-tt, model-ss and model-ff (schematic, rows by `pll_model` on their parameters) give cal_step_error_ps 39.2 at tt, 36.5 at ss and 65.6 at ff, and cal_jitter_ratio 0.999, 1.001 and 1.000. At ff the search from 22/255 moves one gain step, and the largest error comes from the ring's random phase (12.3 ps of integrated jitter at the grid's weakest code, 21.3 ps with the ripple's wander at its end code) and the ripple.
