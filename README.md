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
is a hand-written ngspice subcircuit in `circuits/`. The logic, the C++ loop
model, the duty corrector and the tile gate are not built yet.

```
 ref 250 MHz ─┬──────────► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─┬─► vi_converter ─vbn/vbp─► ring ─p0 p1 p2─┐
              │             ▲  │                                          │        ▲ gain offset band              │
              │             │  └─► unlock_detector ─slip_ref/slip_fb      └─► vc_comparator ─vc_high              │
              │             └── fb ◄─ div_counter (/4../8) ◄─ div2_tspc ◄─ restore_buffer ◄────────────────────── p0
              │                                                                                                 │
              └─► sample_delay (32 x 4 ps) ─► phase_sampler ◄─ p0 p1 p2 ──────────────────────────────────────────┤
                                               └─ s0 s1 s2 to the logic (not built yet)                           │
                                  tile (20 fF) ◄─ output_buffer ◄─────────────────────────────────────────────── p0
```

## Results

Every figure below comes from the transistor schematics (no layout exists) and
names the run that made it. `ring` and `loop` are the command benches of
`signoff/pll.toml`, run by `signoff sim signoff/pll.toml BENCH --corner C`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at offset 0 (GHz) | 1.260 | 1.006 | 1.712 | at most 2.0 | ring bench |
| Highest frequency, band 7 at offset 255 (GHz) | 6.870 | 4.630 | 10.29 | at least 4.0 | ring bench |
| Least overlap of adjacent bands (%) | 21.6 | 22.9 | 20.8 | at least 10 | ring bench |
| Settling run locked (0/1) | 1 | 1 | 1 | 1 | loop bench, settling run |
| Static phase error (ps) | 1.49 | 0.64 | 1.50 | at most 20 | loop bench, settling run |
| Slips in ten transistor cycles | 0 | 0 | 0 | 0 | loop bench, transistor run |
| Phase error, first and last of the ten cycles (ps) | 28.3, 15.9 | 24.8, 223.0 | 30.0, 19.4 | none | loop bench, transistor run |
| Cycles whose pump correction had the wrong sign | 0 | 0 | 0 | 0 | loop bench, transistor run |
| Power at 4 GHz with the 20 fF tile load (mW) | 1.23 | 1.29 | 1.25 | at most 13 (tt) | loop bench, transistor run |
| Leakage into vctrl, pump off (nA) | 0.66 | 0.52 | 1.24 | 4 (plan) | loop bench, leakage runs |
| Band, offset and pump code found for 4 GHz | 2, 194, 75 | 5, 100, 147 | 1, 126, 55 | none | loop bench, oscillator runs |
| Oscillator gain at the preset, gain code 128 (GHz/V) | 2.93 | 1.24 | 5.01 | none | loop bench, oscillator runs |
| CPU time of the loop bench (s) | 1222 | 1208 | 1322 | 1800 | loop bench |

Every figure above was made by one `signoff run signoff/pll.toml` in
`.ci/run` on a clean clone, on the transistor schematics (the settling run's
oscillator and dividers are behavioural and fitted, as described below). Its
verdict was SIGNOFF OPEN: seven rows met, every other row listed in
`signoff/pending`. `lock_typical` and `lock_corners` are met when the settling
run locks and the transistor run shows no slip and a correction of the right
sign in every cycle. The transistor run does not start exactly in lock, so
its phase error swings over the ten cycles (to 223 ps at ss) before the loop
closes it. The lock transient at tt is in `doc/lock_tt.png` and the
tuning curves at tt in `doc/tuning_tt.png`; `doc/datasheet.rst` has the block
figures.

Rows that are not met yet, and every block, bench and fault not built yet,
stand in `signoff/pending` with their reasons.

## Getting started

You need the machine's EDA set: ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT`, g++ and make. You also need `signoff`, the project's sign-off
command, which is installed on the machine and which the project does not
ship. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up and the main jobs on a fresh machine:

```
make test     # builds the bench command and runs the measurement tests
make lock     # builds it and runs the closed loop at the typical corner, printing its figures
```

`make lock` takes about 15 minutes of one core. Other targets:

| Target | What it does |
|---|---|
| `make ring CORNER=ss` | the ring's tuning range at one corner |
| `make signoff` | the whole sign-off, as CI runs it (`.ci/run` also installs packages) |
| `make bench-BLOCK CORNER=tt` | one block's own bench deck, e.g. `make bench-charge_pump` |
| `make behavioural BLOCKS_ON_TRANSISTORS="ring vi_converter"` | the loop with behavioural stand-ins for the other blocks (development aid) |
| `make plots` | `doc/tuning_tt.png` and `doc/lock_tt.png` from the last `make ring` and `make lock` |

## How the benches work

The loop bench (`build/bin/pllbench loop`) first finds, with vctrl held at
vref and the gain code at 128, the band and offset codes that bring the ring
nearest 4 GHz, by short transient runs of the oscillator on its real loads. It
measures the oscillator gain there, presets vctrl to trim the remainder (under
one offset step), and picks the pump code for a loop bandwidth near 8 MHz.

A whole 400 ns transient of the transistor deck (about 700 devices) takes over
30 minutes a corner, so the bench uses the two runs that the specification
allows, and every figure says which run made it:

| Run | What it holds | Figures |
|---|---|---|
| settling | bias, PFD, unlock detector, comparator, pump, filter and sample delay on transistors, the oscillator and dividers behavioural and fitted to the oscillator runs at that corner, 400 ns from a 100 ps reference lead | `settle_locked`, `settle_slips`, `settle_spread_ps`, `spe_ps` |
| transistors | every analog block on transistors, ten reference cycles started in lock with a 30 ps reference lead | `check_slips`, `check_first_error_ps`, `check_last_error_ps`, `check_vctrl_step_mv`, `check_right_sign`, `power_mw`, `locked_frequency_ghz` |

The settling run is locked when no window of one reference period centred on
a reference edge holds a missing or extra feedback edge, and the last 25 phase
errors lie within 5 ps of their mean. `spe_ps` is the magnitude of that mean.
The transistor run shows the right count when it has no such slip, and a
correction of the right sign when vctrl moves the way that closes the first
phase error and the last error is smaller than the first. `locked` is 1 only
when the settling run locked and the transistor run shows both. Power is the
supply's mean over the transistor run's last eight reference periods, with the
20 fF tile load. The bench also prints the leakage into vctrl with the pump
off and every switch open (`leak_vctrl_na`), and its own CPU time (`cpu_s`).

Both runs start from the operating point of the loop's analog part (the
whole loop's own operating point does not converge, because of its dynamic
logic), with every other node at 0 V. These models sometimes stall a
transient at a reference edge (`doc/failures/loop-timestep-stall.md`), so a
run that stalls is run again with half the largest step, up to twice.

The ring bench measures both ends of every band with vctrl at vref, sweeping
only band and offset, so the range and overlap rows are what start-up can use.
The control window at the middle band is printed apart.

Codes and the reference enter through real drivers: each static code bit
through 1 kOhm, the reference as a sine squared by three inverters into 15 to
20 ps edges. Every block is loaded by its next stage.

## Layout of the repository

| Folder | Holds |
|---|---|
| `circuits/` | one block a file, SPICE subcircuits with the reason for each size beside the device |
| `benches/` | one ngspice deck for each block bench, `dev/run_deck.sh` to run one, and `behavioural/` stand-ins |
| `model/` | the bench command `pllbench` and the measurements it uses (C++) |
| `tests/` | measurement tests; `cases/` holds inputs written here |
| `signoff/` | `pll.toml`, the copied `pll.limits.toml`, and `pending` |
| `doc/` | design review table, failure notes, plots |
