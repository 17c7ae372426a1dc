# Search from the lowest bandwidth at ff with ripple

case_low_start_jitter reads 1.21 at ff, with the span held, the current code read again at every step and 16 passes a reading (`build/bin/pll_model` on the ff parameters of the model bench run logic/model-ff, model). The search from the lowest-bandwidth code 14/138 of the zeta 1 bound moved once, along gain to 14/161, and stopped there with 28.93 ps against the grid's best 24.0 ps at 22/255. With 8 passes it stayed on 14/138. The detector is not what stops it.

In the ff characterisation the ring with its V-to-I moves 0.177 % for 10 mV on vdd at 10 MHz, against 0.067 % at tt and 0.058 % at ss. The ripple's wander then sets most of the jitter at the low end of the bound. The model's estimate at 14/138 is 28.9 ps with ripple against 13.5 ps without. The wander does not fall as fc rises from 5.5 MHz toward the 10 MHz ripple, because the loop's error transfer at 10 MHz grows there before the loop gain takes over. The jitter with ripple over the corner of the bound is below (model estimate, ps).

| icp16 \ gain | 138 | 151 | 164 | 177 | 190 |
|---|---|---|---|---|---|
| 14 | 28.873 | 28.909 | 28.930 | 28.932 | 28.912 |
| 15 | 28.879 | 28.899 | 28.894 | 28.863 | 28.802 |
| 16 | 28.872 | 28.866 | 28.825 | 28.751 | 28.640 |
| 17 | 28.845 | 28.801 | 28.713 | 28.587 | 28.419 |

Every single step along one axis from 14/138 raises the jitter with ripple, by 0.006 ps for one icp16 code and about 0.05 ps for 23 gain codes, while the random jitter alone falls by 3 % and 4 %. The code is a local minimum of the quantity the search descends, so a search that moves only to a better neighbour along one axis must end there or near it, however well it reads.

The detector agrees with the jitter. With ripple its readings at 15/138 and 14/161 are 0.15 % and 0.2 % above the reading at 14/138 (8 passes), and the five codes from the lowest to the highest bandwidth read in the order of their jitter (case_detector_discordant_ripple 0). The lag of 16 edges passes the ripple's wander with a gain of 2 sin(π · 10 MHz · 64 ns), about 1.8, so with ripple a reading at ff is about 2.5 times the reading without it, and the wander sets both the reading and its move. A move of 0.15 % is about one sigma of one reading (0.137 % at 16 passes), so case_detector_step_over_spread_ripple reads 1.07, and the move it measures is toward a worse code. It is a quarter of `SPREAD` (0.626 %), so the search takes such a step only by chance, as it did here.

case_low_start_jitter stays open at ff. It follows from the ring's supply response at ff and from the search's single-axis steps, not from the reading.

## On the rescaled V-to-I and the shared pump range

With the V-to-I's gain step cut to a quarter and every set at icp16 80 to 103 (model bench characterisation model-ff, rows by `build/bin/pll_model` on the committed table, model), the ff search from the lowest-bandwidth code again stops short: case_low_start_jitter reads 1.103. With ripple the jitter at the lowest-bandwidth corner of the zeta 1 set falls only from 24.81 ps at 80/66 (5.56 MHz) to 24.61 ps one gain step up, and its reading moves from 780328 to 780546 counts, 0.20 of one reading's sigma (1064 counts, 0.139 %), so case_detector_step_over_spread_ripple reads 0.20 at ff against 10.5 without ripple. The wander that the lag-16 difference passes still sets both the reading and its move, while one search step moves the jitter with ripple by under 1 %. Both rows stay listed at ff.
