# Loop model

The loop model holds the PLL's behaviour between the transistor runs. It takes every parameter from block simulations that the model bench runs at the same corner (`pllbench model`, through `characterise()`), and it wraps the Verilated `pll_ctrl`, so the logic that runs in the model is the logic that is taped out. Random jitter from the model is an estimate from `.noise` densities and the ring's impulse sensitivity function, never a measurement.

## Linearised loop

The open-loop gain is

G(s) = Icp · Kvco · Z(s) / (N · s) · 1 / (1 + s / ωvi) · (1 - e^(-sT)) / (sT)

where Z(s) is R in series with C, both across C3, ωvi is the V-to-I pole measured loaded by the ring, and the last factor is the pump's zero-order hold over one reference period T. Kvco is the slope of the ring's frequency against the V-to-I current at the lock frequency N · fref, times the V-to-I transconductance of the gain code, with vctrl at vref. The bandwidth is the unity-gain frequency of G, and the phase margin is taken there with every term above, so the sampling lag (about π · fc / fref) is always included.

Icp is the mean of the up and down currents of the code. The pump code follows N as icp = round(icp16 · N / 16), and every row is evaluated at N = 8, 10, 12, 14 and 16.

## Bound table

`rtl/pll_bounds.svh` holds, for each damping code and speed class, the rectangle of (icp16, gain) codes whose every member lies at 5 to 12 MHz with 45 deg or more at every N, over the characterised corners crossed with R and C at 0.8, 1 and 1.2 of nominal. Each crossing falls into the class of the band it finds at 4 GHz, and a class that no crossing lands in takes the crossings of its nearest classes on both sides. Of the allowed codes, the rectangle of largest area is kept. An empty set has MIN above MAX.

The crossings are derived from each corner's own parameters. R scales by r, C and C3 by c, and because every bias current is a Vgs over a kit resistor, the pump currents, the band currents and the V-to-I transconductance (a degeneration conductance) scale by 1/r. This is an assumption until the bench characterises the crossings themselves.

To regenerate the table, run the model bench at tt, ss and ff and then `make bounds`:

```
signoff sim signoff/pll.toml model --corner tt --out build/signoff/model-tt -j 2
signoff sim signoff/pll.toml model --corner ss --out build/signoff/model-ss -j 2
signoff sim signoff/pll.toml model --corner ff --out build/signoff/model-ff -j 2
make bounds
```

## Noise

Each source is taken to the 4 GHz output through the linearised loop. The ring's phase noise is

S_φ(f) = n · (Γrms² · i²w + Γdc² · i²f / f) / (q²max · (2πf)²)

for n stages, scaled with the square of the output frequency from the frequency at which it was characterised. The pump's noise is counted for the fraction of each cycle in which both sources conduct (the PFD reset pulse), the loop resistor's 4kTR is divided onto vctrl by C3, and the reference path enters as white timing noise at the PFD. `jitter_rms_ps` integrates 100 kHz to 125 MHz at the reachable code with the most jitter. `make phase-noise-plot` draws `doc/phase_noise_tt.png` from the tt parameters.

## Event-driven model

Events are reference edges, fb edges, the PFD reset and code changes from `pll_ctrl`. Between events the filter is integrated in closed form, and the ring phase advances with the exact mean of vctrl over each step, taken through the V-to-I pole. The offset path passes its own pole, which fast_settle replaces with a faster one. The divider takes a new ratio at its terminal count. Supply ripple is a sine on the ring's relative frequency, scaled from the measured response to 10 mV at 10 and 20 MHz. The sampler state is the ring phase at the reference edge plus the reference and sample delays, and reaches `pll_ctrl` two reference edges later, as the retiming flops deliver it.

Phase noise is drawn from seeded sequences: white frequency noise of the ring as a random walk at each reference edge, its flicker as a sum of Ornstein-Uhlenbeck terms with corners a factor of 3 apart from 3 kHz to 1 GHz, pump charge noise at each reset pulse, and reference edge jitter. The loop resistor's noise is in the estimate but not in the event-driven runs. Normal draws use Box-Muller on `std::mt19937`, so a seed gives the same run with every standard library.

## Cases

`pllbench model` prints these besides the rows.

| Figure | Case |
|---|---|
| case_rc_low_*, case_rc_high_*, case_r_low_c_high_*, case_r_high_c_low_* | least margin and bandwidth range over the bound table with R and C at 0.8 and 1.2 |
| case_low_start_jitter_ratio, case_low_start_step_error_ps | background search from the grid's lowest-bandwidth code, with ripple |
| case_detector_discordant, case_detector_discordant_ripple | pairs of five codes, lowest to highest bandwidth, whose mean readings are ordered against their jitter |
| case_detector_step_over_spread, case_detector_step_over_spread_ripple | change of the mean reading for one search step (8 icp16 codes) over the larger spread of four readings |
| case_warm_lock_lost, case_warm_error_ps, case_warm_offset_end | lock at -40 C, tuning ramped to 125 C over 4 ms, at tt only |

The N-step row locks at N = 12 on the grid's lowest-bandwidth code and steps to 14. It runs twice, the second time with every band half a step higher, so that both band-choice outcomes are covered. The calibration rows lock on the grid's highest-bandwidth code alone, then open the whole bound of the chosen damping code and command a search with 10 mV of ripple at 10 MHz. The jitter ratio compares the estimate with the ripple's wander added at the end code against the lowest such figure over the bound.

`build/bin/pll_model BOUNDS.svh PARAMETERS.txt` runs the same rows from a written parameter file, and `build/bin/pll_model BOUNDS.svh COLD.txt HOT.txt` the warming case.

## Tests

`make test-model` runs the model's tests: the type-II loop against its closed form, the 57.8 deg peak at b = 12 and the sampling lag, the V-to-I pole, the noise transfers against their formulas, the bound table and its include, a phase step in the event-driven model against the closed-form response, ripple wander, the sampler's six states, seeded noise, and refused parameter files.
