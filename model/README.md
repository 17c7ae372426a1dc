# Loop model

The loop model holds the PLL's behaviour between the transistor runs. It takes every parameter from block simulations that the model bench runs at the same corner (`pllbench model`, through `characterise()`), and it wraps the Verilated `pll_ctrl`, so the logic that runs in the model is the logic that is taped out. Random jitter from the model is an estimate from `.noise` densities and the ring's impulse sensitivity function, never a measurement.

## Linearised loop

The continuous open-loop gain is

G(s) = Icp · Kvco · Z(s) / (N · s) · 1 / (1 + s / ωvi)

where Z(s) is R in series with C, both across C3, and ωvi is the V-to-I pole measured loaded by the ring. Kvco is the slope of the ring's frequency against the V-to-I current at the lock frequency N · fref, times the V-to-I transconductance of the gain code, with vctrl at vref. The rows take G sampled as the pump samples it (below). The bandwidth is the unity-gain frequency of the sampled gain, and the phase margin is taken there.

Icp is the mean of the up and down currents of the code. The pump code follows N as icp = round(icp16 · s(N) / 128), where s(16) = 128 and s(8) to s(14) are the pump scales that `pll_ctrl` holds in PUMP_SCALE (rtl/README.md). Every row is evaluated at N = 8, 10, 12, 14 and 16.

## Sampling of the pump

The pump delivers its charge in one pulse a reference period, as long as the phase error plus the PFD's reset pulse, about 40 ps of the 4 ns period. The loop therefore sees an impulse of charge at each reference edge, and the phase margin and bandwidth rows take the open-loop gain of that sampled loop,

Ge(jω) = Σk G(jω + j k 2π fref),

which `loop_gain` (model/src/linear.cpp) sums in closed form from the partial fractions of G. A zero-order hold, G(s) · (1 - e^(-sT)) / (sT), describes a pump whose charge is spread over the whole period instead. It lags by π · fc / fref, which the charge at the edges does not. For an ideal loop with b = 9 and its margin peak at 8 MHz the hold gives 47.4 deg and the charge at the edges 52.7 deg, against 53.1 deg without sampling.

The rows use the charge at the edges because the pump as built works that way, although it gives the larger margin. The event-driven model integrates the pump's pulses themselves, and after a 20 ps phase step in the same b = 9 loop its phase errors follow the discrete response of the charge at the edges within 0.04 % of the step over 60 cycles, while they depart from the hold's by up to 6.6 %. The loop bench holds the event-driven model to the transistors on a phase step (model_agreement). `LoopShape::pump_sampling` selects the hold for comparisons.

The committed bound table was generated with the hold, so its rows move with the change. On the parameters of the model bench runs model-tt, model-ss and model-ff (schematic), the least margin inside the bounds rises from 47.6 to 54.0 deg at tt, from 45.0 to 50.4 deg at ss and from 45.0 to 48.6 deg at ff, and the highest bandwidth from 11.63 to 11.78 MHz, from 10.33 to 10.41 MHz and from 11.89 to 12.08 MHz. The ff figure misses the 12 MHz row until the table is generated again with the charge at the edges.

## Pump scale

The measured ring frequency goes as about the 1.8th power of the V-to-I current near 4 GHz, so Kvco at a fixed gain code is about twice as large at 4 GHz as at 2 GHz. The loop gain Icp · Kvco / N is held at its N = 16 value when

s(N) = 128 · (N / 16) · Kvco(16) / Kvco(N).

`kvco_pump_scale` takes the ratio of the ring's slope df/dI at 16 and at N times the reference, as the geometric mean over the characterised corners, and rounds it to the register's 1/128 step. The gain code drops out of the ratio, and so do the passives, because a crossing scales the slope equally at every N. What is left between corners is checked, because the bound table is built with the same scale at every corner and N. From the tt and ss characterisations (model bench runs build/signoff/integrator-model-tt and -ss, schematic) the scales for N = 8, 10, 12 and 14 are 130, 135, 131 and 129, against 64, 80, 96 and 112 for the plain N / 16 rule.

## Bound table

`rtl/pll_bounds.svh` holds the pump scale and, for each damping code and speed class, a set of (icp16, gain) codes whose every member lies inside the rows' limits less a guard band at every N, over the characterised corners crossed with R and C at 0.8, 1 and 1.2 of nominal. Each crossing falls into the class of the band it finds at 4 GHz, and a class that no crossing lands in takes the crossings of its nearest classes on both sides. An empty set has MIN above MAX.

Of the allowed codes, the generator keeps those with the most pump current and the least oscillator gain, because a fixed charge error goes as 1/Icp and the V-to-I's and the resistor's noise reach the output as Kvco squared. At a given bandwidth the two go together. Every set shares one range of icp16 codes, the range with the highest lowest code over which each set still has a run of allowed gains that spans at least 1.45 in bandwidth (`search_room`, about six and a half search steps of 6 %), and each set takes the widest such run. The loop then reaches only a few pump codes, which the mismatch bench measures. A set whose widest rectangle spans less than that room is left empty, because it would give the search little room and pin the shared range. Where no range serves every set, each set keeps its own rectangle (`chosen_bound`): the most pump current at its lowest code, then the least gain, among the rectangles that leave its widest span less one search step. doc/failures/model-bound-code-choice.md has the rules that were tried first.

The guard band keeps every code at least 0.5 deg above 45 deg and 2 % of fc inside 5 to 12 MHz, and more where the characterisation itself moves the figures by more. It is sized from pairs of model bench runs of one corner that differ only in simulator accuracy (reltol tightened from 1e-3 to 3e-4): over the corner codes of the table's sets at every N, the generator takes the largest difference of phase margin and of fc between the runs of each pair, doubles it, and widens the band until it covers that figure. The include's header gives the band and the runs it came from.

The crossings are derived from each corner's own parameters, with R and C set to 0.8, 1 and 1.2 of nominal. The ss and ff corners already hold R and C at 1.2 and 0.8, so their parameters are scaled by the crossing over the corner's own res_scale and cap_scale. R scales by r, C and C3 by c, and because every bias current is a Vgs over a kit resistor, the pump currents, the band currents and the V-to-I transconductance (a degeneration conductance) scale by 1/r. This is an assumption until the bench characterises the crossings themselves.

To regenerate the table, run the model bench at tt, ss and ff, and ss again with reltol tightened (a copy of `signoff/pll.toml` with `[spice] options = "reltol=3e-4"` and the model bench's minutes raised to 120), then `make bounds`:

```
signoff sim signoff/pll.toml model --corner tt --out build/signoff/model-tt -j 1
signoff sim signoff/pll.toml model --corner ss --out build/signoff/model-ss -j 1
signoff sim signoff/pll.toml model --corner ff --out build/signoff/model-ff -j 1
signoff sim build/pll-reltol.toml model --corner ss --out build/signoff/model-ss-reltol -j 1
make bounds BOUND_GUARD=build/signoff/model-ss/spec/model/ss/parameters.txt:build/signoff/model-ss-reltol/spec/model/ss/parameters.txt
make -j2 all
```

`make bounds` reads `$(BOUND_OUT)-CORNER/spec/model/CORNER/parameters.txt` for each corner in `BOUND_CORNERS` (defaults `build/signoff/model` and `tt ss ff`), and stops without touching the include when a file is missing or refused. `BOUND_EXTRA` adds parameter files of characterised crossings, for example the model bench at ss with `--at res_scale=0.8 --at cap_scale=0.8`. `BOUND_GUARD` lists the accuracy pairs as `A:B`. By default every file is crossed again against nominal R and C. With `BOUND_FLAGS=--as-given` each file enters as it stands, which is the right choice once every crossing of every corner has been characterised.

The derived crossings are a poor stand-in for characterised ones. The model bench at ss with R and C at 0.8 (build/model-part/model-ss-rc08, schematic) found band 10 at 4 GHz, where the crossing derived from the earlier ss run puts band 3, because the bias currents do not follow 1/R as the derivation assumes (doc/failures/model-crossing-scale.md). The include names the generator and every parameter file with the run that wrote it. Because the model bench judges its rows against the include it reads at start, you must run it again after a new table to get figures for that table. For a quick look without ngspice, `build/bin/pll_model rtl/pll_bounds.svh PARAMETERS.txt` runs the same rows from a written file in about 90 s.

The committed table comes from the model bench at tt, ss and ff and at ss with R and C at 0.8 (runs model-tt, model-ss, model-ff and model-ss-rc08, schematic characterisation, on the V-to-I with its gain step cut to a quarter), the first three each crossed with R and C at 0.8, 1 and 1.2. Every set holds icp16 80 to 103: 80 to 103 uA at tt, 67 to 87 uA at ss and 98 to 126 uA at ff at N = 16, with gains 30 to 189 and 1.2 to 4.0 GHz/V over the corners (the generator's own lines, which give each corner's set). At a search room of 1.5 no range served every set (doc/failures/model-bound-shared-range.md). The guard band is the least allowed, 0.5 deg and 2 % of fc; the pair of runs that sizes it is named in the table's header.

## Noise

Each source is taken to the 4 GHz output through the sampled loop. The ring's phase noise has two parts. The stages' own devices act on their own output nodes through the ISF,

S_φ(f) = n · (Γrms² · i²w + Γdc² · i²f / f) / (q²max · (2πf)²)

for n stages, with Γdc taken for each conducting side and the sides added in power. Noise on the shared bias (vbn and vbp) moves every stage at once, so it is a frequency noise,

S_φ(f) = (S_f,w + S_f,fl / f) / f²

with no stage count or ISF weight. Both parts are scaled with the square of the output frequency from the band that makes 4 GHz at N = 16, where they were characterised.

The ring noise deck (`benches/characterise/ring_noise.sp`) holds the V-to-I whole with the bias block, and loads the ring with the restore and output buffers, the tile's 20 fF, the divider and the sampler inputs, so a filter inside the V-to-I's DC path enters the bias part as built. With a 40 kHz filter at the DAC's last copy in a copy of the tt netlist (run vi40k, schematic) the deck runs as it stands, and the bias's white frequency noise falls from 1.23e5 to 8.0e4 Hz²/Hz.

The pump's noise is taken at the pump code in use, for the fraction of each cycle in which both sources conduct (the PFD reset pulse). The characterisation measures its white and flicker densities at codes 8, 12, 16, 24, 32, 48, 64, 96, 128, 192 and 255, and the model interpolates between them on log-log axes and refuses a code outside them. At tt it is 3.0 pA/√Hz at code 8, 4.3 at 12, 20.2 at 64 and 77.9 at 255 (10 MHz, model bench run model-tt), close to proportional to the current, so the pump's phase noise changes little with the code. The loop resistor's 4kTR is divided onto vctrl by C3.

The reference path enters as timing noise at the PFD, S_t(f) = white + flicker / f, from the reference buffer, the PFD and the fb path (restore buffer, divide-by-2 and counter). A transient of each path (`benches/characterise/pfd_edges.sp`, with the fb edge 0.8 ns behind the reference so that each input's path switches alone, and `feedback.sp`) gives every node that crosses mid-supply between the path's input edge and its output edge, with its slope. `edge_noise.sp` then holds every node at its value at each crossing, and `.noise` gives the current I into the crossing node and its noise S_i. Noise charge gathers while the edge runs from its rail to mid-supply, T = (vdd / 2) / |slope|, so one edge moves by σ² = (S_i / 2) · T / I², and a slow current noise moves it by T / I. A node that switches in the window but lies off the path (the PFD's keeper inverters and the first stages of its reset path) is counted too, which can only raise the figure. At tt one edge's rms is 83 fs for the reference buffer, 392 fs for the PFD and 889 fs for the fb path (model-tt), where the counter's slow internal nodes set most of it.

A noise in continuous time (ring, resistor, supply ripple) reaches the output as 1 - Gc / (1 + Ge), and a timing noise at the edges (pump, reference path) as Gc / (1 + Ge), where Gc is the continuous gain and Ge the edge-sampled one. Below fref / 2 these are the usual 1 / (1 + G) and G / (1 + G) but for the aliases, and above it they keep the sampled gain's poles at multiples of fref out of the plot.

`jitter_rms_ps` integrates 100 kHz to 125 MHz at the reachable code with the most jitter, and the model bench prints each source's share of it there as progress lines. On the characterisation of the model bench run model-tt, with the rows taken by `pll_model` on the committed table, the estimate is 7.78 ps at zeta 3, icp16 80, gain 78 (fc 8.04 MHz). Of its power the ring's shared bias takes 97.0 %, the ring's own stage devices 2.1 %, the pump 0.5 %, the loop resistor 0.2 % and the reference path 0.2 %. `doc/phase_noise_tt.png` shows the sources at that code. The estimate refuses a set whose pump or reference path is not characterised. `make phase-noise-plot` draws `doc/phase_noise_tt.png` by source. Give it the parameters in PARAMETERS, the run's name in RUN and the code in PLOT_CODE (zeta, icp16, gain).

## Event-driven model

Events are reference edges, fb edges, the PFD reset and code changes from `pll_ctrl`. Between events the filter is integrated in closed form, and the ring phase advances with the exact mean of vctrl over each step, taken through the V-to-I pole. The divider takes a new ratio at its terminal count. Supply ripple is a sine on the ring's relative frequency, scaled from the measured response to 10 mV at 10 and 20 MHz. The sampler state is the ring phase at the reference edge plus the reference and sample delays, and reaches `pll_ctrl` two reference edges later, as the retiming flops deliver it.

The offset current passes its own pole, and then, with the band current, the pole of the V-to-I's DC current path (band reference, DAC and fixed copies). fast_settle replaces both with their faster values. The characterisation takes them from the mean delay of the ring current after a code step (`vi_step.sp`, the ring balanced). A band step at offset 0 gives the DC path's time constant, and an offset step from 64 to 192 gives the sum of both, because the time constants of poles in series add. The mean delay also sets the phase that a code change leaves on the loop, so the model carries that phase even where the response is not first order. A parameter set without the DC path's poles, such as the loop bench's set for one code, serves held codes only, and a run on it stops at a band or offset change.

Phase noise is drawn from seeded sequences: white frequency noise of the ring as a random walk at each reference edge, its flicker as a sum of Ornstein-Uhlenbeck terms with corners a factor of 3 apart from 3 kHz to 1 GHz, the pump's charge noise at each reset pulse at the pump code in use, and the reference path's timing noise. The reference edges keep to a grid of reference periods, and each lands off it by the white timing noise plus its flicker (Ornstein-Uhlenbeck terms up to fref / 5). The loop resistor's noise and the pump's flicker are in the estimate but not in the event-driven runs. Normal draws use Box-Muller on `std::mt19937`, so a seed gives the same run with every standard library.

## Cases

`pllbench model` prints these besides the rows.

| Figure | Case |
|---|---|
| case_rc_low_*, case_rc_high_*, case_r_low_c_high_*, case_r_high_c_low_* | least margin and bandwidth range over the bound table with R and C at 0.8 and 1.2 |
| case_low_start_jitter_ratio, case_low_start_step_error_ps | background search from the grid's lowest-bandwidth code, with ripple |
| case_detector_discordant, case_detector_discordant_ripple | pairs of five codes, lowest to highest bandwidth, whose mean readings are ordered against their jitter |
| case_detector_step_over_spread, case_detector_step_over_spread_ripple | change of the mean reading for one first search step along each axis (the table's icp16 and gain steps), the smaller move of the two, over the sigma of one reading |
| case_detector_sigma, case_detector_sigma_pct (and _ripple) | sigma of one reading, pooled over the seven codes of the detector case, in counts and in % of each code's mean |
| case_warm_lock_lost, case_warm_error_ps, case_warm_offset_end | lock at -40 C, tuning ramped to 125 C over 4 ms, at tt only |

The detector cases read eight whole readings at each of seven codes on one held delay span, as a search would: the loop locks on the lowest-bandwidth code alone, where pll_ctrl finds its span, and then runs on each code in turn behind the controller, which goes on reading in lock at the reset `WINDOW`, passes and `L`. The codes are the lowest-bandwidth one, one first search step from it along icp16 and along gain, and four more evenly up to the highest-bandwidth code.

The N-step row locks at N = 12 on the grid's lowest-bandwidth code and steps to 14. It runs twice, the second time with every band half a step higher, so that both band-choice outcomes are covered. Both steps are run again without phase noise, and the progress line gives that error, so that the step's own settling can be told apart from the loop's random phase error. The calibration rows lock on the grid's highest-bandwidth code alone, then open the whole bound of the chosen damping code and command a search with 10 mV of ripple at 10 MHz. The jitter ratio compares the estimate with the ripple's wander added at the end code against the lowest such figure over the bound.

`build/bin/pll_model BOUNDS.svh PARAMETERS.txt` runs the same rows from a written parameter file, and `build/bin/pll_model BOUNDS.svh COLD.txt HOT.txt` the warming case.

## Run time

Under the sign-off the model bench runs its ngspice jobs one at a time, and with PLLBENCH_JOBS it runs the characterisation's groups side by side. The characterisation prints the CPU time of each group as `characterise: cpu_GROUP_s` and writes it to `figures.txt` in its folder, and the bench prints its whole as `cpu_s`. These are the CPU seconds of the model bench runs model-tt, model-ss and model-ff (schematic, PLLBENCH_JOBS=2, on a machine that other runs shared, which makes them longer than on a quiet one):

| Group | Runs | tt | ss | ff |
|---|---|---|---|---|
| bias_middle | bias operating point, the middle codes' oscillation | 20 | 19 | 23 |
| poles_filter | V-to-I pole (AC), band and offset steps, filter (AC) | 33 | 27 | 37 |
| supply | two DC supply runs, the 10 and 20 MHz ripple runs | 426 | 399 | 874 |
| pump | pump DC sweeps | 30 | 22 | 34 |
| tuning | eleven tuning transients | 189 | 146 | 338 |
| delays_reference | four sample delay runs, PFD edges, feedback, held edges | 287 | 289 | 294 |
| vi_tables | V-to-I DC sweeps | 152 | 78 | 161 |
| noise | ISF, bias sensitivity, eight ring noise points, pump noise | 307 | 352 | 413 |
| characterisation | all of the above | 1443 | 1331 | 2173 |
| warming case | the V-to-I and tuning runs at -40 and 125 C | 644 | | |
| bench, `cpu_s` | with the rows and cases | 2181 | 1401 | 2289 |

At ff the ripple, tuning and noise-band transients stall and run again at half the step, which doubles them (the 10 MHz ripple run alone takes 525 s there). The runs that the pump's codes, the reference path and the DC path's pole brought took 68 s at tt against 42 s for the runs they replaced, measured by hand on the same netlist: the pump noise at 11 codes 10.9 s against 1.3 s at one code, the PFD edges 20.3 s against 24.3 s for the reset pulse deck, the held edges 2.3 s, and the four band and offset steps 34.5 s against 16.4 s for the two offset steps. The bench therefore grows by about 26 s a corner.

No deck was shortened. The ripple runs need their step to resolve 0.1 % of a ring period, two tones in one run would put the supply's second-order products on both measured frequencies, and the plan asks for both. Taking the sample delays from fewer codes by superposition would trade the measured step of every code for a fit.

## Tests

`make test-model` runs the model's tests: the type-II loop against its closed form, the 57.8 deg peak at b = 12, the hold's lag, the b = 9 loop at 8 MHz with the hold (47.4 deg) and with the charge at the edges (52.7 deg) and the edge-sampled gain against the aliased sum taken term by term, the V-to-I pole, the noise transfers against their formulas, the pump's noise between and outside its measured codes and a garbled pump table, each source's share adding up to the total, the pump scale over N against power-law tunings, the bound table and its include with the pump scale, the kept set and the shared pump range on tables with a known answer, the guard band cutting a code just inside the bandwidth limit and its size from two runs, refused guard bands and code maps, crossings taken against nominal R and C, a phase step in the event-driven model against the closed-form response and against the responses of the charge at the edges and of the hold, ripple wander, the sampler's six states, seeded noise, reference edges that keep to their grid, the pump noise of the code in use, band and offset steps through the DC path's pole and the offset's, a ring frequency past 1 THz that must stop the run, and refused parameter files. `make test-characterise` runs the characterisation's measurements, among them the mean delay of one and two poles, crossings inside a window, the timing noise of one edge, and the CPU time read from the shell.
