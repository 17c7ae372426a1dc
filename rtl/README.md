# pll_ctrl

`pll_ctrl` is the PLL's controller in synthesisable SystemVerilog. It runs on the 250 MHz reference (clk_ref) and uses the divided ring clock (fb_clk) only for the frequency counter, the loss-of-reference detector and the code loader of an N step. The two domains meet through two-flop synchronisers and toggle handshakes, and nothing in the fb domain waits for a reference edge.

| File | Holds |
|---|---|
| `pll_ctrl.sv` | sequencer, calibration, detector accumulation, flags and the register block |
| `pll_detector.sv` | state decode and the difference against the state L edges earlier |
| `pll_freq_counter.sv` | fb-domain edge counter over a window that the reference domain opens and closes |
| `pll_ref_monitor.sv` | fb-domain loss-of-reference flag |
| `pll_code_loader.sv` | fb-domain load of sel and the codes of an N step, and the fast_settle pulse |
| `pll_sync.sv` | two-flop synchroniser |
| `pll_bounds.svh` | reset values of the search bounds, the pump scale and the search steps, written by the model's bound generator (`make bounds`) |

## Operation

After reset the pump is off and vctrl is preset to vref. After 1024 reference cycles the sequencer trims the comparator. It starts at cmp_trim 16, drops two compares after each change and calls a code high when 4 of the next 7 compares read high. It walks down from a high code 16 or up from a low one, one code at a time, and keeps the lowest code that reads high, because a higher code lowers the trip point. When the walk reaches code 0 still high or code 31 still low, it keeps that code and sets `trim_fail`. For each N from 16 down to 8 it counts fb edges over 256 reference cycles at both ends of the offset range of every band, keeps the band whose span holds the target (256 edges) nearest its middle, and finds the offset by successive approximation on the count. The speed class is the band found at N = 16 divided by 4.

The start-up search then runs at the N in register `N`. For each damping code whose bound set is not empty, it reads one code at the centre of each 16 × 16 block inside the bounds and then a 4 × 4 grid of the best block, and it keeps the best code over all damping codes. Reading a code means closing the loop, waiting for 1024 reference cycles in a row without a slip (at most 16384 cycles), re-centring the offset until vc_high flips, and summing the detector over the delay codes of one whole state (see Detector). The delay codes are found at the first code that the search reads and held for every later reading of the search, so that every reading sums the same codes. A code that does not lock or slips while it is read is marked unlocked (the last 16 such codes are kept) and is skipped afterwards. When no code can be read, `cal_fail` is set and the controller holds vctrl at vref with the pump off on the counted band and offset until a restart command.

In lock the controller reads continuously on the delay codes it holds, and finds them again after an N step. When vc_high stays on one side for a whole window, the offset moves one step toward vref, and every stored offset moves with it. An offset that reaches 0 or 255 sets `recal_request`. Slips in two windows in a row set `loss_of_lock`, mark the code and wait for lock again on it. When that wait fails, the start-up is run again, at most twice, and then `cal_fail` is set.

A reading above `THRESHOLD` times the number of passes, or a search command, starts the background search. The search first finds the delay codes again, because an N step, a drift or a change of icp16 moves the static phase, and holds them until it ends. Each step reads the current code again and then the four neighbours inside the bounds that are not marked, two along icp16 at the icp16 step and two along gain at the gain step, returning to the current code after each one. It moves to the best neighbour only when that neighbour reads lower than the current code's reading of the same step by more than `SPREAD`, and halves both steps otherwise. A current code that slips while it is read loses to any neighbour that was read. An axis whose step has reached 0 is no longer tried. The search holds the damping code and stops after 32 steps or when both steps are 0. It runs again only after a reading at or below the threshold, or on command.

A write of a new value to `N` loads the codes stored for that N. The fb domain changes sel at one fb edge and the codes at the next, which is the terminal count at which the divider takes the new ratio, and raises fast_settle for 13 fb cycles. The background search is held for one window after the step.

The reference's toggle reaches the fb domain through two synchroniser stages. When slip_fb is high at two fb edges in a row and the synchronised toggle shows no reference edge in the fb period before them, the fb domain clears pump_en and lock and sets `loss_of_ref` at the second edge. This needs three fb periods in a row without a reference edge, so a single slip while fb runs above the reference during a pull-in never sets the flag, and a running reference cannot set it while fb runs below three times its rate. When the reference stops, pump_en falls at the fourth fb edge after the last reference edge, or at the fifth when that edge fell in the first stage's aperture, so the pump's down current flows for at most four fb periods. After 16 reference edges of a restarted reference the flag is released and the loop is preset and closed again on the stored codes.

## Pump code over N

The bounds and the stored pump codes are in icp16 units, the code at N = 16. The pump code at the working N is

icp = round(icp16 · PUMP_SCALE(N) / 128), held at 255,

where PUMP_SCALE is 128 at N = 16 and a register for N = 8, 10, 12 and 14. Its reset values come from the model's bound generator, which sets each to (N / 16) · Kvco(16) / Kvco(N), the geometric mean over the characterised corners, so that Icp · Kvco / N and with it fc stay at their N = 16 values. The ring's Kvco at a fixed gain code is about twice as large at 4 GHz as at 2 GHz, so the plain N / 16 rule would leave fc at N = 8 about half of fc at N = 16, and too few codes would meet 5 to 12 MHz at every N. The bound table is checked at every N with these scales, so a new scale must come with a new table from the same generator.

## Search steps

The two axes differ in weight. In the bounds of the tt and ss table one icp16 code moves fc by about 4 %, while one gain code moves it by about 0.27 %, so a single step would either jump across the icp16 range or barely move along gain. Each axis therefore has its own first step in `STEP`, and the reset values are the code counts that move fc at N = 16 by about 6 % at the middle of the bound sets, at least 1 and at most 64. The bound generator writes them into `pll_bounds.svh` as `SEARCH_STEP_ICP16` and `SEARCH_STEP_GAIN`, from the mean slope of ln fc over the non-empty sets of each corner's class. A new table comes with new steps, so you should not edit them by hand.

A step of 0 on one axis keeps the search on the other axis from the start. Note that a write with the high byte 0, as the earlier single-step map took it, now sets the icp16 step and holds gain. With the present table the icp16 step is 1 code, so icp16 is tried only until the first step that finds no better neighbour, and the gain step of 23 codes goes on halving for four more steps.

## Detector

The sampler state (s2 s1 s0) is decoded as 100, 110, 010, 011, 001, 101 for states 0 to 5, and 000 and 111 are ignored. Each reference edge adds the magnitude of the difference against the state `L` edges earlier, taken the smaller way round (-2 to 3). A reading sums one window (2^`WINDOW` edges) at each delay code of a span one state wide, in 2^`PASSES` passes over that span, so a slow wander of the phase reaches every code alike. After each delay change the detector waits 6 edges and then L more before it counts. The reading is 24 bits wide and stops at full scale.

The sequencer finds the state by stepping dly up from 0 and taking 32 samples at each code, one every fourth edge. A code where more than half of the samples show the next state in the ring's order is a boundary. With the first boundary at code a and the second at b, the span holds b - a codes and is centred on a boundary. With h = (b - a)/2 rounded down, it runs from a + h to b + h - 1 where the line reaches that far, otherwise from a + h - (b - a) to a + h - 1, and otherwise from a to b - 1. The phase crosses a boundary far more often than it reaches the middle of a state, so with the ends of the span mid-state, a span a fraction of a code longer or shorter than one state, or a static phase that moves by a fraction of a code, changes the reading little. Where the delay line holds no whole state, every code is summed and `partial` is set.

The span is found once before each search, the start-up search and every background search, and held for every reading of that search. In lock the readings use the span held from the last search, or one found again after an N step. Because a search compares readings taken on the same codes, the number of codes summed never changes within it.

With 10 mV of ripple at 10 MHz, inside the loop bandwidth, the lag of 16 edges (64 ns) passes the ripple's phase wander with a gain of 2 sin(π · 10 MHz · 64 ns), about 1.8, while it passes random phase below a few MHz with a gain under 1. A reading therefore weights the ripple's wander more than the integrated jitter does.

### Passes and spread

The search moves to a neighbour only when its reading is lower than the current code's by more than `SPREAD`, which is a fraction of the current code's reading in 1/65536 units. A fraction stays in proportion to the reading when the window, the passes, N or the corner change its size. A reading at 4 GHz sums 5 or 6 codes at ss, 10 at tt and 12 at ff, and twice as many at 2 GHz, and one reading's sigma in counts grows with it.

`PASSES` and `SPREAD` follow one rule. `PASSES` is the smallest power of two at which one search step (the steps in `STEP`, about 6 % in fc) moves the model's mean reading by more than one reading's sigma at tt, ss and ff, with and without 10 mV of ripple at 10 MHz. The reset value of `SPREAD` is the largest of those sigmas, as a fraction of the reading, rounded up to a multiple of 10 units. The model's detector case prints the sigma (`case_detector_sigma_pct`, pooled over its seven codes) and the step over it (`case_detector_step_over_spread`), each with a `_ripple` twin. At 8 passes the step was 0.65 sigma at ss and 0.82 at ff, both with ripple. At 16 passes the figures are below (`build/bin/pll_model` on the parameters of the model bench runs logic/model-tt, logic/model-ss and logic/model-ff, model).

| Corner | Sigma of one reading | With ripple | Step over sigma | With ripple |
|---|---|---|---|---|
| tt | 0.438 % (619 counts) | 0.279 % (655) | 4.26 | 4.33 |
| ss | 0.613 % (523) | 0.268 % (351) | 2.76 | 2.30 |
| ff | 0.302 % (866) | 0.137 % (999) | 7.99 | 1.07 |

So the reset is 16 passes and `SPREAD` 410, which is 0.626 % of the reading. Against that spread, one step moves a reading at ss with ripple by 0.62 to 0.65 % and at ff with ripple by 0.15 %, where the search cannot leave the lowest-bandwidth code for another reason (doc/failures/model-detector-ripple-ff.md). A reading at 16 passes and 4 GHz takes about 2.6 ms at tt. When the circuits or the bound table change, you should run the model bench at tt, ss and ff again and set both reset values from its figures by the same rule.

## Registers

The register map, with each field's range and reset value, is in the datasheet's Registers section (`doc/datasheet.rst`). The reset values of the bounds, the pump scale and the search steps come from `pll_bounds.svh`.

## Tests

`tb/run_logic.sh` runs the Icarus reset test and the logic bench and prints `reset_unknowns` and `failures` for the `logic` bench of `signoff/pll.toml`. You can run one case of the bench with `build/bin/logic_bench CASE` (registers, trim, detector, search, n16, n8, nstep, startup, warming, empty, unlocked), and set `LOGIC_BENCH_TRACE=1` to print every sequencer state change. The bench closes the loop around the loop model with the first-cut parameters of the model's tests (`model/tests/first_cut.hpp`) and a window of 1024 edges in one pass, to keep its run time short. Icarus cannot read array parameters, so the reset test reads the bound table, the pump scale and the search steps through functions that `tb/bounds_functions.py` writes from `pll_bounds.svh`.

The detector and search cases feed the sampler state themselves, so every reading has a known answer. The detector case checks the span and the reading for states found at several places on the line, in one pass and in several. The search case advances the state at a rate set for each icp16 code and checks that a neighbour that reads lower than the current code by less than `SPREAD` is not taken, that one lower by more is taken on either side, and that the current code is read again at every step, so that a current code which reads higher once the search runs loses to a neighbour that reads higher than its reading in lock. It also checks that each search finds its span once and reads every code on it.

In the closed loop, the n16 case checks that a background search scans once and sums the same codes in every reading, and that a search that refuses every move reads the current code once a step. The bench reads the pump scale back at N = 8, 14 and 16, checks icp against it and against the reset values of `pll_bounds.svh`, and writes a new scale at N = 8 to see icp follow it. It checks the reset of `STEP` against the same file, and the n16 case runs two searches with steps of 6 and 10 codes, one in each order, that find no better neighbour. Every code they try must be one of the halving steps of its own axis.

The loss-of-reference cases run at N = 16. With the reference stopped right after an edge, pump_en must fall at the fourth fb edge. With the ring jumped to 1.5 times the reference rate while the loop pulls in with the pump on, the unlock detector gives single fb-side slips, and at 2.7 times it gives slips in a row with the reference still running. `loss_of_ref` must stay low in both.
