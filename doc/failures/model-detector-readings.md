# Detector readings against jitter

The model ran pll_ctrl (Verilated) locked on single codes of the zeta 0 bound, from its lowest to its highest bandwidth, with the plan's first-cut parameters (no characterisation), seed 1 and four readings a code (`build/bin/pll_model` on the first-cut parameter set, with the table that `pll_bounds` makes from it). The jitter column is the model's estimate from the noise densities, with the ripple's wander added where there is ripple.

| fc (MHz) | Jitter (ps) | Mean reading | Spread | Jitter with ripple (ps) | Mean reading with ripple | Spread with ripple |
|---|---|---|---|---|---|---|
| 6.19 | 4.71 | 6626 | 2366 | 15.61 | 23592 | 3020 |
| 7.24 | 4.38 | 6112 | 2382 | 15.62 | 23235 | 3089 |
| 8.38 | 4.11 | 5640 | 2363 | 15.27 | 21715 | 5944 |
| 9.60 | 3.90 | 5338 | 2193 | 14.51 | 19685 | 6044 |
| 10.90 | 3.72 | 5629 | 203 | 13.44 | 18087 | 8861 |

The mean readings follow the jitter in nine of the ten pairs both with and without ripple. One search step (8 icp16 codes) from the lowest-bandwidth code moves the mean reading by 0.04 of the spread without ripple and 0.10 with it, so a single step cannot be told from the counting spread, and the background search that starts from the lowest-bandwidth code stops at 186/43, 16 % above the grid's best jitter (case_low_start_jitter_ratio 1.165).

An earlier version of pll_ctrl in the same run found state spans from 1 to 11 delay codes at one code (dly_first and dly_last read back as 5..6 and 6..16), and its readings were ordered against the jitter in seven of ten pairs. This is open. The model bench prints case_detector_discordant and case_detector_step_over_spread, with and without ripple, at every corner.

The span is now held for a whole search and centred on a boundary, each step reads the current code again, and a reading makes 16 passes over the span (model-detector-reading-spread.md, pll_ctrl-detector-span-ends.md).
