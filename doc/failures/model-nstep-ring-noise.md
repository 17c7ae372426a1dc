# N step and jitter against the ring's noise

The N-step row (nstep_error_ps, 40 ps at most from 400 ns after the step from 12 to 14) read 76.6 ps at tt and 106 ps at ss in the model bench runs build/signoff/integrator-model-tt and -ss, which used the placeholder bound table.

The cause is not the step. `build/model-part/scratch/nstep` ran the row's own case (`nstep_case`, seed 1) on the tt parameters of that run, locked on icp16 25 and gain 164 of zeta 0 with the pump scale of the tt and ss table:

| Run | Case 1 (ps) | Case 2, bands half a step higher (ps) |
|---|---|---|
| with phase noise, as the row | 74.5 | 106.8 |
| same step without phase noise | 0.11 | 0.09 |
| no step, locked at N = 12, peak over the same 3.6 us | 85.0 | 123.2 |

Without noise the step settles to 0.1 ps by 400 ns. With noise and no step at all, the largest PFD error over the same window is already 85 to 123 ps, with 29 to 31 ps rms. The ring's noise gives 22.7 of the 22.8 ps of integrated jitter that the estimate finds at the weakest code (`build/bin/pll_noise`, tt, zeta 0, icp16 25, gain 164), so the row's figure is the largest of about 900 samples of a 30 ps rms error. The same holds at ss (no step 115 and 105 ps, with the step 100.7 and 92.8 ps).

The jitter row (5 ps at most) fails for the same reason. The ring's noise figures in these runs predate the bias-noise terms that the characterisation is gaining, so this figure will move once the model bench runs again.

## Attempt 1

The pump scale over N and a bound table made from tt and ss (model-bound-table-kvco.md). `build/bin/pll_model rtl/pll_bounds.svh` on the tt parameters gave nstep_error_ps 106.8 and jitter_rms_ps 23.3, and 0.11 ps for the step without noise.

## Attempt 2

The same with the crossings taken against nominal R and C (model-crossing-scale.md), which moves the event-driven cases to zeta 1 at tt. `pll_model` gives nstep_error_ps 94.8 at tt and 100.4 at ss, 0.06 and 0.75 ps without noise, and jitter_rms_ps 24.5 at tt and 29.8 at ss. Both rows wait for the ring's random jitter to come down. With the 5 ps jitter that the jitter row asks for, the largest of 900 samples would be about 20 ps.

## Attempt 3

No change in the model or logic. The model bench at ss with R and C at 0.8 on the circuits in the tree at 19:45 (build/model-part/model-ss-rc08, schematic), whose ring and V-to-I noise is lower, gives nstep_error_ps 8.83 (1.77 ps without noise) and jitter_rms_ps 11.6. The N-step row passes there, although fast_settle in that run only raises the offset pole from 1.12 to 3.61 MHz (20 MHz in the earlier runs). The jitter row still fails, by a factor of 2.3.

## Attempt 4

No change in the circuits or the logic. The model now takes the pump's noise at each code, the reference path's timing noise and the DC path's pole. Model bench runs model-tt, model-ss and model-ff (schematic, rows by `pll_model` on their parameters) give nstep_error_ps 34.5 at tt, 35.4 at ss and 49.0 at ff, and 14.1, 11.9 and 4.2 ps for the same steps without phase noise. At ff the step itself leaves 4.2 ps, so the ring's random phase (12.3 ps of integrated jitter at ff) sets the row there.
