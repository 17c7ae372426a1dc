# Detector readings against one search step

A background search compares the reading of each neighbour with the reading of the current code, and moves when the neighbour is lower by more than `SPREAD`. The earlier pll_ctrl found the state's delay codes again before every reading, compared each neighbour with the reading that had started the search or with the least reading so far, and held `SPREAD` at 64 counts. The model bench at tt on the circuits as committed (run logic/model-tt, model) gave case_detector_step_over_spread 0.118 without ripple and 0.027 with it, and case_low_start_jitter_ratio 1.179, because the number of codes summed changed from one reading to the next and one reading's sigma was about a tenth of its mean.

## Fix

The span is found once before a search and held for all its readings, and it is centred on a boundary (pll_ctrl-detector-span-ends.md). Every step reads the current code again before its neighbours. A reading makes 2^PASSES passes over the span, and `SPREAD` is the sigma of one reading. The model's detector case reads its seven codes on one held span, as a search does, and pools the sigma of one reading over them.

`SPREAD` is taken as a fraction of the current code's reading (1/65536 units), not in counts, so that it follows the reading's size when the window, the passes, N or the corner change it. With 16 passes, a spread in counts set to the largest sigma (999 counts, ff with ripple) would be 2.8 sigmas of a reading at ss with ripple, where one step moves the mean reading by 2.3. As a fraction (0.626 %) it is 2.3 sigmas there.

## Attempt 1

Held span and re-read, one pass (scratch runs in logic/scratch on the parameters of the model bench runs logic/model-tt and model-ss, model). One reading's sigma was 1 to 1.5 % of the mean at tt and about 2 % at ss, and one search step moved the mean by 1.3 to 2.1 sigmas at tt but by 0.3 to 0.4 sigmas at ss with ripple.

## Attempt 2

8 passes, `SPREAD` 440 (0.67 %), `build/bin/pll_model` on the same parameters and on those of logic/model-ff (model). case_detector_step_over_spread_ripple read 0.65 at ss and 0.82 at ff. case_low_start_jitter_ratio read 1.000 at tt, 1.064 at ss and 1.203 at ff.

## Attempt 3

16 passes, `SPREAD` 410, the committed design (`build/bin/pll_model` on the parameters of logic/model-tt, model-ss and model-ff, outputs logic/final-tt.out, final-ss.out and final-ff.out, model). case_detector_step_over_spread reads 4.26, 2.76 and 7.99 at tt, ss and ff, and 4.33, 2.30 and 1.07 with ripple. case_detector_discordant is 0 with and without ripple at every corner. case_low_start_jitter_ratio reads 1.000, 1.066 and 1.205. The ff search from the lowest bandwidth still stops next to its first code, for the reason in model-detector-ripple-ff.md. The sigmas behind the rule are in rtl/README.md (section Passes and spread).

## Cost

A reading at 16 passes takes about 2.6 ms at tt, so a search from the lowest bandwidth now takes about 140 ms of model time, and `pll_model` takes 1420 CPU seconds at tt, 819 at ss and 1367 at ff, against about 110 before. The longer search also holds the loop longer under the ripple and its random phase, and calibration_step is the largest PFD error over the whole search. The search from the highest bandwidth at tt, which ends on its start code in every run below, gave these largest errors (model, tt parameters of logic/model-tt, seeds 1 to 4, scratch runs in logic/scratch).

| Passes | Search time (ms) | Largest PFD error (ps), seeds 1 to 4 |
|---|---|---|
| 1 | 1.9 to 2.0 | 39.07, 42.77, 41.73, 41.58 |
| 8 | 14.4 to 21.1 | 49.31, 45.72, 45.28, 44.80 |

At one pass the row was met only with seed 1. With 16 passes it reads 50.0 ps at tt, 44.7 ps at ss and 75.4 ps at ff (seed 1). The ripple and the ring's random phase set this figure (model-calibration-ripple.md), and a search that can resolve one step must watch them for longer.
