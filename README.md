# nasturtium-clock

nasturtium-clock is per-tile clock IP for a many-tile accelerator. It is an
integer-N charge-pump PLL that makes 2.0 to 4.0 GHz from a 250 MHz reference
(N = 8 to 16 in steps of 2), around a three-stage current-starved ring of ASAP7
LVT FinFETs, on a 0.70 V supply. A jitter detector samples the ring's six
phase states at each reference edge, and its reading drives a background
search over the pump-current and ring-gain codes (S. Dosho et al., "A
Background Optimization Method for PLL by Measuring Phase Jitter Performance",
IEEE JSSC, 2005, sections III and V).

This is a pre-layout design on the kit's predictive models. Every analog block
is a hand-written ngspice subcircuit in `circuits/`, the controller `pll_ctrl`
is SystemVerilog in `rtl/`, and the event-driven loop model in `model/` wraps
the Verilated `pll_ctrl`. The tile clock passes a continuous duty-cycle
corrector and a glitch-free gate that holds it low until lock.

```
 ref 250 MHz ─┬──────────► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─┬─► vi_converter ─vbn/vbp─► ring ─p0 p1 p2─┐
              │             ▲  │                                          │        ▲ gain offset band              │
              │             │  └─► unlock_detector ─slip_ref/slip_fb      └─► vc_comparator ─vc_high              │
              │             └── fb ◄─ div_counter (/4../8) ◄─ div2_tspc ◄─ restore_buffer ◄────────────────────── p0
              │                                                                                                 │
              └─► sample_delay (32 steps) ─► phase_sampler ◄─ p0 p1 p2 ──────────────────────────────────────────┤
                                               └─ s0 s1 s2 ─► pll_ctrl ─► icp gain offset band zeta sel dly      │
               tile (20 fF) ◄─ tile_gate ◄─ duty_corrector ◄─ output_buffer ◄─────────────────────────────────── p0
```

## Results

Each figure names its run and says whether it comes from the transistor
schematic or from the model (no block is drawn). Benches are those of
`signoff/pll.toml`, run one at a time with
`signoff sim signoff/pll.toml BENCH --corner C`. The figures below come from
such runs made before the last sign-off, on the circuits as committed; CI's
`signoff run` makes them again and judges them.

| Row | Limit | tt | ss | ff | Run | From |
|---|---|---|---|---|---|---|
| range_low: lowest frequency, band 0 at offset 0 (GHz) | at most 2.0 | 1.270 | 1.173 | 1.443 | ring bench | schematic |
| range_high: highest frequency, band 15 at offset 255 (GHz) | at least 4.0 | 5.016 | 4.320 | 5.957 | ring bench, without mismatch; fails under mismatch | schematic |
| band_overlap: least overlap of adjacent bands (%) | at least 10 | 35.0 | 33.2 | 37.2 | ring bench | schematic |
| lock_typical, lock_corners: settling run locked, transistor run in lock, phase step closed | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | loop bench | schematic |
| static_phase_error: settling run's static phase error (ps) | at most 20 | 0.92 | 1.09 | 0.35 | loop bench, settling run | schematic (fitted oscillator) |
| Transistor run: largest departure from that error over ten cycles (ps) | at most 10 | 1.95 | 1.52 | 1.14 | loop bench, transistor run | schematic |
| Transistor run: fed-back frequency against 4 GHz (%) | within 0.02 | 0.0053 | 0.0041 | 0.0033 | loop bench, transistor run | schematic |
| Phase step: cycles for the error to fall below half of 20 ps | at most 10 | 6 | 7 | 5 | loop bench, transistor run | schematic |
| power: supply power at 4 GHz with the 20 fF tile load (mW) | at most 13 (tt) | 1.77 | 1.55 | 2.13 | loop bench, transistor run | schematic |
| model_agreement: model against transistors on a 20 ps phase step (%) | at most 20 | 6.80 | 7.52 | 1.63 | loop bench, phase step | model and schematic |
| reference_spur (stretch): sideband at 250 MHz from vctrl's ripple over the ten judged cycles (dBc) | at most -35 | -86.0 | -94.7 | -75.5 | loop bench, transistor run | schematic |
| static_phase_error_mismatch: worst of 20 seeds at three vctrl and the bound pump codes 32, 84 and 97 (ps) | at most 20 | 12.86 | 17.76 | 18.24 | mismatch bench | schematic |
| phase_margin: least over the codes inside the bounds, N = 8 to 16 (deg) | at least 45 | 52.54 | 49.86 | 46.01 | model | model |
| bandwidth_low, bandwidth_high: over the same codes (MHz) | 5 to 12 | 6.72 to 10.07 | 5.47 to 8.35 | 6.19 to 10.10 | model | model |
| jitter: 100 kHz to 125 MHz at 4 GHz, worst reachable code (ps rms, estimate) | at most 5 | 8.15 | 7.80 | 10.59 | model | model |
| nstep_settle: error 400 ns after N from 12 to 14 (ps) | at most 40 | 37.0 | 32.1 | 41.0 | model | model |
| nstep_pulse: shortest high or low time in the step (% of period) | at least 40 | 48.7 | 49.5 | 48.9 | model | model |
| calibration_jitter: after the background search over the grid's best | at most 1.10 | 0.995 | 0.997 | 0.995 | model | model |
| calibration_step: largest PFD error of a background step, with ripple (ps) | at most 40 | 43.4 | 47.2 | 79.2 | model | model |
| case_low_start_jitter, case_low_start_step (project): search from the lowest-bandwidth code | 1.10, 40 ps | 1.013, 53.0 | 1.027, 48.3 | 1.000, 90.7 | model | model |
| case_detector_step, _ripple (project): one search step over the reading's spread | above 1 | 8.28, 6.43 | 2.92, 0.69 | 11.2, 6.58 | model | model |
| case_detector_order, _ripple (project): discordant pairs | 0 | 0, 0 | 0, 0 | 0, 0 | model | model |
| logic_bench: failed checks of the logic bench | 0 | 0 | | | logic bench (no corners) | RTL and model |
| logic_reset: outputs unknown after reset | 0 | 0 | | | logic bench, Icarus reset test | RTL |
| case_warm_lock (project): lock lost while the tuning warms from -40 to 125 C | 0 | in the sign-off | | | model bench at tt | model |
| vi_offset_step, vi_offset_dnl (project): largest ring move of one offset step (%), worst DNL (LSB), 20 seeds | 0.1, 1 | 2.02, 1.17 | 0.53, 0.83 | 2.74, 5.67 | V-to-I bench | schematic |
| vi_supply, vi_temperature (project): ring move for 10 mV at 10 MHz, drift -40 to 125 C (%) | 0.1, 3 | 0.043, 3.19 | 0.048, 3.98 | 0.156, 2.55 | V-to-I bench | schematic |
| vi_current_low, vi_current_high (project): code-0 current over 20 seeds, share of nominal | 0.9 to 1.1 | 0.0076 to 2.71 | 0.149 to 2.30 | 0.0001 to 3.11 | V-to-I bench | schematic |
| pfd_reset_pulse (project): PFD reset pulse (ps) | 30 to 50 | 39.6 | 53.5 | 31.0 | pfd deck | schematic |
| comparator_search_step (project): ring move of one search step at the worst trimmed offset (%) | at most 0.05 | 0.029 | 0.030 | 0.033 | comparator bench | schematic |
| sample_delay_range, sample_delay_step (project): range and least step (ps) | at least 83 and 2.7 | 139.9, 4.23 | 206.7, 6.47 | 94.6, 2.80 | sample delay deck | schematic |
| range at the passive crossings (project): ss with R and C at 0.8, ff with R and C at 1.2 (GHz, GHz, %) | 2.0, 4.0, 10 | | 1.557, 5.158, 37.5 | 0.940, 4.203, 40.1 | ring bench | schematic |
| period_jitter_ripple (stretch): period peak to peak with 10 mV at 20 MHz on vdd, worse of 4 and 2 GHz, loop open (ps) | at most 15 | 3.00 | 3.24 | 4.85 | ripple bench | schematic, open loop |
| flow_violations: routing violations after the logic's stock OpenROAD flow | 0 | 0 | | | flow bench (no corners), run ff-e1 | layout of pll_ctrl |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast: worst slack with a 5 % derate (ns) | at least 0 | | 0.019, 0.055 (slow Liberty) | 0.242, 0.019 (fast Liberty) | flow bench (no corners), run ff-e1 | layout of pll_ctrl |
| duty_low, duty_high: least and greatest tile duty over 20 seeds, 4 and 2 GHz, odd seeds 45 % and even seeds 55 % in (%) | 48 to 52 | 49.06, 50.79 | 48.99, 51.02 | 48.95, 50.66 | duty bench, runs dd2-tt, dd2-ss, dd2-ff | schematic |
| gate_pulse: shortest high or low time at the tile through gate opening and an N step from 12 to 14 (% of the new period) | at least 40 | 48.51 | 48.96 | 49.54 | gate bench, clean-clone sign-off at 5119596 | schematic, open loop |

Where the runs came from:

- Ring bench: `signoff sim signoff/pll.toml ring --corner C --at wire_scale=1.0` on the committed circuits (runs ring-tt, ring-ss, ring-ff and the crossings ring-x-ss-rc08 and ring-x-ff-rc12; runs ringop-tt, ringop-ss and ringop-ff on the current bench, which refuses an oscillator run started from ngspice's transient operating point, gave the same figures). The other crossings are in `doc/crossings.rst`.
- Loop bench: `PLLBENCH_JOBS=2 signoff sim signoff/pll.toml loop --corner C` on the committed circuits and bound table (runs lp-tt, lp-ss and lp-ff, with the wire_scale 2 twins). The model agreement is the bench's own `step_error_pct`, and the spur its `spur_dbc` (vctrl ripple 10.8, 5.3 and 30.3 uV).
- Mismatch bench: `signoff sim signoff/pll.toml mismatch --corner C` on the committed circuits and bound table (runs mm4-tt, mm4-ss and mm4-ff; with doubled wire loads 12.85, 19.80 and 17.41 ps).
- V-to-I bench: `signoff sim signoff/pll.toml vi --corner C` (runs vi-tt, vi-ss and vi-ff). One seed's sweeps fail at tt and at ff, so the bench fails there as a whole.
- Duty bench: `signoff sim signoff/pll.toml duty --corner C --at wire_scale=1.0` (runs dd2-tt, dd2-ss and dd2-ff; dd2w2-tt, dd2w2-ss and dd2w2-ff at wire_scale 2). The crossings are from the earlier form of the bench (runs dutyx-*), where ss at 0.665 V and -40 C misses at seed 8.
- Model: the characterisations of `signoff sim signoff/pll.toml model --corner C` on the committed circuits (runs mk-tt, mk-ss, mk-ff and mk-ss-rc08, the last at ss with R and C at 0.8, and mk-ss-reltol3 for the guard band), from which `pll_bounds` generated `rtl/pll_bounds.svh`. The rows were then evaluated with `build/bin/pll_model` on the generated table and each corner's parameters, as the model bench does after its characterisation; the warming case runs in the sign-off. The model's oscillator gain at the loop's code is 0.93 to 1.00 times the transistor deck's (`doc/failures/model-kvco-against-deck.md`).
- Ripple bench: `signoff sim signoff/pll.toml ripple --corner C` on the committed circuits and bound table (runs rp-tt, rp-ss and rp-ff, each also at wire_scale 2, where the worst figure moved by under 0.02 ps). The loop is open in this bench, and the datasheet gives the reason.
- Gate bench: `signoff sim signoff/pll.toml gate --corner C --at wire_scale=1.0` (runs gate3-tt, gate-ss and gate2-ff of the earlier nine-gate bench, which the sign-off at 5119596 ran; the bench with one gate in its step run gave 49.37, 49.58 and 50.19 in runs gg5-tt, gg5-ss and gz-ff). The loop is open, and the datasheet's tile gate section gives the bench and its runs.
- PFD: the pfd deck's runs pfd2-tt, pfd2-ss and pfd2-ff named in the datasheet's block table. Logic bench: `tb/run_logic.sh`. Comparator bench: `signoff sim signoff/pll.toml comparator --corner C`. Sample delay: `benches/dev/run_deck.sh benches/sample_delay.sp C`. These blocks did not change.
- Flow bench: `signoff sim signoff/pll.toml flow` (run ff-e1, with `FLOW_CORES=2`), which runs `flow/run.sh`. The slack comes from the routed database with the flow's extracted parasitics, timed in OpenROAD at the kit's slow and fast Liberty corners one at a time.

The lock transient at tt is in `doc/lock_tt.png`, the tuning curves at tt in
`doc/tuning_tt.png`, and the estimated phase noise by source at tt in
`doc/phase_noise_tt.png` (model, from the tt characterisation named in the plot). `doc/datasheet.rst` has the block figures.

Rows that are not met, and every block, bench and fault not built yet, stand
in `signoff/pending` with their reasons and best figures. CI prints that list
after the sign-off.

## Getting started

You need the machine's EDA set: ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT`, Verilator 5, Icarus Verilog, g++ and make, and GoogleTest
(Debian's `libgtest-dev`) for the unit tests. The logic's flow needs Yosys,
OpenROAD and OpenROAD-flow-scripts (platform asap7) under `$FLOW_HOME`. The
plots need gnuplot with its PNG terminal (Debian's `gnuplot-nox`), which CI
does not use. You also need
`signoff`, the project's sign-off command, which is installed on the machine
and which the project does not ship. Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

```
make          # builds the bench command, the model, the Verilated pll_ctrl and the tests
make test     # runs the measurement, model, comparator, mismatch, V-to-I, logic and flow tests
make lock     # runs the closed loop on transistors at the typical corner
make flow     # runs pll_ctrl through the stock OpenROAD flow in build/flow
```

The C++ unit tests run on GoogleTest: each test binary prints a line as each
case starts and as it passes or fails, and `make test` stops at the first
binary with a failed case. To run some cases of one binary, give it a filter,
e.g. `build/bin/test_model --gtest_filter='Event.*'`; `make test` always runs
every case.

`make lock` takes about 26 minutes at tt, with at most three ngspice runs side by side (run build/int/loop_tt, 36 CPU minutes). Other targets:

| Target | What it does |
|---|---|
| `make ring CORNER=ss` | the ring's tuning range at one corner |
| `make signoff` | the whole sign-off, as CI runs it (`.ci/run` also installs packages) |
| `make bench-BLOCK CORNER=tt` | one block's own bench deck, e.g. `make bench-charge_pump`; it fails on any ngspice error or failed measure |
| `make bounds BOUND_EXTRA=...` | regenerates `rtl/pll_bounds.svh` from model bench runs at tt, ss and ff, and the characterised crossings named in BOUND_EXTRA (the run at ss with R and C at 0.8) |
| `make plots` | `doc/lock_tt.png` from the last `make lock` |
| `make tuning-curves CORNER=tt` | the ring at offsets 0, 64, 128, 192 and 255 of all 16 bands (vctrl at vref, gain code 128), two ngspice runs at a time, into `build/tuning-CORNER` or `TUNING_OUT`; it redraws `doc/tuning_CORNER.png` |
| `make crossings` | each block's shortest bench at the four corner crossings, two runs at a time, into `build/crossings` or `CROSSINGS_OUT` (see the corner crossings section of the datasheet) |

## How the loop bench works

The loop bench (`build/bin/pllbench loop`) first finds, with vctrl held at
vref, the band and offset codes that bring the ring nearest 4 GHz, by short
oscillator runs on the ring's real loads. It then takes its pump, gain and
damping codes from the bound table `rtl/pll_bounds.svh`: in the speed class of
that band (the band over 4, as `pll_ctrl` takes it), the damping set with the
least pump current, at its lowest icp16 and gain codes. That is the reachable
code where a fixed charge gives the largest static error and the loop is
slowest.

A whole 400 ns transient of the transistor deck takes over 30 minutes a
corner, so the bench uses the two runs that the specification allows. Every
run is a plain deck in `benches/` (`loop.sp`, `loop_settling.sp`,
`loop_analog.sp`, `loop_leakage.sp`), which the bench runs with a generated
`settings.inc` of code drivers, stimulus times and initial conditions. To run
one by hand at a corner, rerun the `deck.sp` that `make lock` leaves in its
run folder.

| Run | What it does | Figures |
|---|---|---|
| pump-off passes | the whole transistor deck with the pump off and the reference running for three cycles; secant steps of vctrl until the ring runs within 0.005 % of 4 GHz over the last 6 ns | `deck_passes`, `vctrl_lock_v`, `deck_kvco_ghz_per_v` |
| settling | bias, PFD, unlock detector, comparator, pump, filter and sample delay on transistors, the oscillator and dividers behavioural and fitted to the pump-off passes, 400 ns from a 100 ps reference lead | `settle_initial_error_ps`, `settle_pulled_in`, `settle_locked`, `settle_spread_ps`, `spe_ps`, `transistor_settle_cpu_s` |
| transistors | every block on transistors; the reference is delayed so that the edge after which pump_en rises meets fb at the settling run's static error; ten cycles judged in lock, then the reference moved 20 ps earlier and ten cycles more | `check_in_lock`, `check_largest_departure_ps`, `check_frequency_error_pct`, `spur_vctrl_uv`, `spur_dbc`, `power_mw`, `step_closed`, `step_cycles_to_half`, `step_vctrl_move_mv`, `step_error_pct` |
| leakage | the pump at code 255 turned off and the filter's switches open, vctrl forced to 0.15 V, vdd/2 and vdd - 0.15 V | `leak_vctrl_na` |

The settling run is locked when no reference window holds a missing or extra
feedback edge, its first error lies within 50 ps of the 100 ps lead, its last
25 phase errors lie within 5 ps of their mean, and that mean lies within the
specification's 20 ps of static phase error. `spe_ps` is the magnitude of the
mean. A loop whose pump is dead holds its lead and fails there.

The transistor run is in lock when no reference window in the whole run holds
a missing or extra feedback edge, every phase error of the ten cycles after
pump_en rises lies within 10 ps of the settling run's static error, and the
fed-back frequency over those cycles is within 0.02 % of 4 GHz. The step's
response is the run's error less the straight line fitted to those ten
cycles, which removes the small drift that the run carries from its start.
The loop closes the step when the control's largest excursion (mean over one
reference period, against the period before the step) goes the way that closes
the step, the response falls below 10 ps within ten cycles, and that excursion
reaches a floor of Icp·R·20 ps/(4·4 ns) at the nominal pump current and
resistor of the codes (a quarter of the proportional path's mean step for a
held error). `locked` is 1 only when the settling run is locked, the
transistor run is in lock and closes the step. The measurement tests hold a
sampled type-II loop with a dead pump and with a pump of the wrong sign, both
of which must fail. Power is the supply's mean over the eight reference
periods before the step, with the 20 fF tile load.

The reference spur is taken from vctrl over the ten whole reference periods
that end half a period before the step, which are the ten judged cycles. A
mean, a straight line and the 250 MHz component are fitted together to the
trace, each sample weighted by its time step. With a ripple of amplitude A
(`spur_vctrl_uv`) and the oscillator gain `kvco_ghz_per_v`, the narrowband FM
index is beta = Kvco·A/250 MHz, and `spur_dbc` is 20·log10(beta/2), the level
of each sideband. The gain is the one measured at vref on the oscillator's
loads, which lay within 1.1 % of the pump-off passes' `deck_kvco_ghz_per_v`
in runs loop-tt, loop-ss and loop-ff.

While the pump-off passes and the settling run go on, the bench
characterises the loop at its own codes (pump currents, filter, tuning about
the codes and the V-to-I pole) and measures the leakage. It then runs the
model's response to the same 20 ps step. `step_error_pct` is the largest
difference of the two responses over the ten cycles, as a share of the step.
With doubled wire loads the bench skips the characterisation, the model
comparison and the leakage, because the rows of that rerun read only the lock,
the static error, power and the spur.

The bench also runs the model on the settling run's case (the same codes, a
100 ps lead, 100 reference cycles, no noise) 100 times, and prints the mean
CPU time of one run (`model_settle_cpu_s`), the CPU time of the transistor
settling run with any retries (`transistor_settle_cpu_s`) and their ratio
`model_speedup`. The transistor figure is the shell's `times` after ngspice,
which every run folder keeps in `cpu.txt`. The model's figure is the CPU time
of its own thread, so the ngspice runs of other threads do not count. No row
judges these figures. Runs loop-tt, loop-ss and loop-ff came before them.
Their settling runs report 1103, 1057 and 956 s of analysis time in ngspice's
own log, and the model's run of the same case took 0.26, 0.40 and 0.26 ms
when timed afterwards on the parameters of the model bench runs model-tt,
model-ss and model-ff at the loop's codes, a ratio of about 2.6 to 4.3
million.

Under the sign-off each bench runs its ngspice jobs one at a time, because the
sign-off runs eight benches at once. A make target run alone (`make lock`,
`make ring`) sets `PLLBENCH_JOBS=3` (`JOBS=N` to change it), and the bench
then runs its independent runs side by side, one thread each.

## Other benches

| Bench | What it runs | Figures |
|---|---|---|
| `ring` | both ends of all 16 bands with vctrl at vref (`benches/oscillator.sp`), and the control window at the middle band | `f_low_ghz`, `f_high_ghz`, `overlap_min_pct`, `window_*` |
| `range_mismatch` | the ring on its real bias, V-to-I and buffers (`benches/oscillator.sp`) with a 15 mV threshold offset drawn on every device, at 20 fixed seeds and without mismatch: band 0 at offset 0 and band 15 at offset 255 with gain 128 and vctrl at vref (the band search's ends), and the same codes at the bound table's largest gain with vctrl 0.15 V from a rail (the loop's slowest and fastest states) | `f_low_max_ghz`, `f_high_min_ghz`, `slowest_max_ghz`, `fastest_min_ghz`, `stopped_runs`, `failed_seeds` |
| `model` | the characterisation decks in `benches/characterise/` (the groups that do not depend on each other side by side, one thread each ngspice run), then the linearised loop and the event-driven model around the Verilated `pll_ctrl` at N = 8 to 16 | `pm_min_deg`, `bw_min_mhz`, `bw_max_mhz`, `jitter_rms_ps`, `nstep_*`, `cal_*`, `case_*` |
| `mismatch` | 20 fixed seeds of delvtrand on the bias, PFD, pump and filter; the phase at which the pump's net charge a cycle is zero, at three control voltages and at every pump code at the edges of `rtl/pll_bounds.svh` (the lowest and highest of each set at N = 16, the lowest at N = 8); a search that does not settle to 0.25 ps fails | `spe_max_ps` with the code, seed and vctrl that gave it, `leak_max_na` (not at wire_scale 2), `cpu_s` |
| `comparator` | 20 fixed seeds on the comparator; the untrimmed offset, the trim code that the logic's search takes and the residual | `offset_sigma_mv`, `residual_max_mv`, `search_step_move_pct` |
| `vi` | the V-to-I's offset steps and DNL over 20 seeds, the ring's move for 10 mV on vdd at 10 MHz, and the drift at fixed codes from -40 to 125 C | `offset_step_pct`, `supply_move_pct`, `temp_drift_pct` |
| `sample_delay` | the block deck `benches/sample_delay.sp` over all 32 codes | `range_ps`, `step_min_ps` |
| `ripple` | 60 ns of the open ring (`benches/ripple.sp`) with 10 mV at 20 MHz on vdd, the pump off and vctrl held on the loop filter, at the codes for 4 GHz and for 2 GHz | `period_pp_ps` (the worse of `period_pp_4g_ps` and `period_pp_2g_ps`), `period_mean_*_ps`, `cpu_s` |
| `logic` | the Icarus reset test and the self-checking logic bench around the model (no corners) | `reset_unknowns`, `failures` |

Mismatch draws use a Box-Muller transform on `std::mt19937`, with every
subcircuit instance below a block given its own copy, so each device draws
its own offset. Random jitter from the model is an estimate from `.noise`
densities and the ring's impulse sensitivity function, never a measurement.

## Layout of the repository

| Folder | Holds |
|---|---|
| `circuits/` | one block a file, SPICE subcircuits with the reason for each size beside the device |
| `benches/` | plain ngspice decks for the block, loop and oscillator runs, `characterise/` for the model's decks, `dev/run_deck.sh` to run a block deck, and `src/` for the bench command `pllbench` and its measurements (C++) |
| `rtl/` | `pll_ctrl` in SystemVerilog, with its operation in `rtl/README.md` (register map in the datasheet) |
| `tb/` | the logic bench, the Icarus reset test and their script |
| `flow/` | the stock OpenROAD flow's configuration and SDC for `pll_ctrl`, the script `run.sh` that runs it and times the routed design, and the reader of its figures |
| `model/` | the event-driven loop model, the bound-table generator and the model's tests |
| `tests/` | measurement tests; `cases/` holds inputs written here, `faults/` the planted-bug patches |
| `signoff/` | `pll.toml`, the copied `pll.limits.toml`, and `pending` |
| `doc/` | datasheet, design review table, failure notes, plots |
