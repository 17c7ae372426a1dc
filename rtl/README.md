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

The start-up search then runs at the N in register `N`. For each damping code whose bound set is not empty, it reads one code at the centre of each 16 × 16 block inside the bounds and then a 4 × 4 grid of the best block, and it keeps the best code over all damping codes. Reading a code means closing the loop, waiting for 1024 reference cycles in a row without a slip (at most 16384 cycles), re-centring the offset until vc_high flips, finding the delay codes of one whole state, and summing the detector over a window at each of those codes. A code that does not lock or slips while it is read is marked unlocked (the last 16 such codes are kept) and is skipped afterwards. When no code can be read, `cal_fail` is set and the controller holds vctrl at vref with the pump off on the counted band and offset until a restart command.

In lock the controller reads continuously. When vc_high stays on one side for a whole window, the offset moves one step toward vref, and every stored offset moves with it. An offset that reaches 0 or 255 sets `recal_request`. Slips in two windows in a row set `loss_of_lock`, mark the code and wait for lock again on it. When that wait fails, the start-up is run again, at most twice, and then `cal_fail` is set. A reading above `THRESHOLD`, or a search command, starts the background search. It tries the four neighbours inside the bounds that are not marked, two along icp16 at the icp16 step and two along gain at the gain step, and returns to the current code after each one. It moves to the best when it is lower than the current reading by more than `SPREAD` and halves both steps otherwise. An axis whose step has reached 0 is no longer tried. The search holds the damping code and stops after 32 steps or when both steps are 0. It runs again only after a reading at or below the threshold, or on command.

A write of a new value to `N` loads the codes stored for that N. The fb domain changes sel at one fb edge and the codes at the next, which is the terminal count at which the divider takes the new ratio, and raises fast_settle for 13 fb cycles. The background search is held for one window after the step.

## Pump code over N

The bounds and the stored pump codes are in icp16 units, the code at N = 16. The pump code at the working N is

icp = round(icp16 · PUMP_SCALE(N) / 128), held at 255,

where PUMP_SCALE is 128 at N = 16 and a register for N = 8, 10, 12 and 14. Its reset values come from the model's bound generator, which sets each to (N / 16) · Kvco(16) / Kvco(N), the geometric mean over the characterised corners, so that Icp · Kvco / N and with it fc stay at their N = 16 values. The ring's Kvco at a fixed gain code is about twice as large at 4 GHz as at 2 GHz, so the plain N / 16 rule would leave fc at N = 8 about half of fc at N = 16, and too few codes would meet 5 to 12 MHz at every N. The bound table is checked at every N with these scales, so a new scale must come with a new table from the same generator.

When the reference stops, slip_fb arrives at an fb edge that had no reference edge behind it, and the fb domain clears pump_en and lock and sets `loss_of_ref` at that edge. After 16 reference edges of a restarted reference the flag is released and the loop is preset and closed again on the stored codes.

## Search steps

The two axes differ in weight. In the bounds of the tt and ss table one icp16 code moves fc by about 4 %, while one gain code moves it by about 0.27 %, so a single step would either jump across the icp16 range or barely move along gain. Each axis therefore has its own first step in `STEP`, and the reset values are the code counts that move fc at N = 16 by about 6 % at the middle of the bound sets, at least 1 and at most 64. The bound generator writes them into `pll_bounds.svh` as `SEARCH_STEP_ICP16` and `SEARCH_STEP_GAIN`, from the mean slope of ln fc over the non-empty sets of each corner's class. A new table comes with new steps, so you should not edit them by hand.

A step of 0 on one axis keeps the search on the other axis from the start. Note that a write with the high byte 0, as the earlier single-step map took it, now sets the icp16 step and holds gain. With the present table the icp16 step is 1 code, so icp16 is tried only until the first step that finds no better neighbour, and the gain step of 23 codes goes on halving for four more steps.

## Detector

The sampler state (s2 s1 s0) is decoded as 100, 110, 010, 011, 001, 101 for states 0 to 5, and 000 and 111 are ignored. Each reference edge adds the magnitude of the difference against the state `L` edges earlier, taken the smaller way round (-2 to 3). A reading is the sum of one window (2^`WINDOW` edges) at each delay code of one whole state. The sequencer finds that state by stepping dly up from 0 and taking 32 samples at each code, one every fourth edge. A code where more than half of the samples show the next state in the ring's order is a boundary, and the state runs from the first boundary to the code before the second. After each delay change the detector waits 6 edges and then L more before it counts. Where the delay line holds no whole state, every code is summed and `partial` is set.

## Registers

The register port is written on a clk_ref edge with reg_we high and read without a clock. Writes of values outside the listed range are ignored.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | N | R/W | [4:0] ratio, 8 to 16, even | 16 |
| 0x01 | L | R/W | [5:0] detector lag, 1 to 32 edges | 16 |
| 0x02 | THRESHOLD | R/W | [15:0] reading that starts a background search | 3000 |
| 0x03 | SPREAD | R/W | [15:0] counting spread | 64 |
| 0x04 | STEP | R/W | [7:0] first icp16 step, [15:8] first gain step, each 0 to 64 codes and not both 0 | `pll_bounds.svh` |
| 0x05 | WINDOW | R/W | [3:0] log2 of the window, 4 to 12 | 12 (4096 edges) |
| 0x06 | COMMAND | W | bit 0 restart start-up, bit 1 run a background search, bit 2 clear loss_of_lock, recal_request and range_fail | |
| 0x07 | STATUS | R | bit 0 lock, 1 loss_of_lock, 2 loss_of_ref, 3 cal_fail, 4 recal_request, 5 trim_fail, 6 partial, 7 search_active, 8 startup_done, 9 range_fail | 0x040 |
| 0x08 | SEQUENCER | R | [5:0] sequencer state, [7:6] mode (0 start-up, 1 locked, 2 search) | 0 |
| 0x09 | READING | R | [15:0] last reading, low bits | 0 |
| 0x0A | READING_H | R | [3:0] last reading, bits 19:16, [15:8] readings taken (wraps) | 0 |
| 0x0B | LOOP | R | [7:0] icp16, [15:8] gain | 64, 128 |
| 0x0C | RING | R | [3:0] band, [15:8] offset | 8, 128 |
| 0x0D | DETECTOR | R | [4:0] first delay code, [9:5] last delay code, [11:10] zeta, [13:12] speed class | |
| 0x0E | TRIM | R | [4:0] cmp_trim, [13:8] background steps taken | 16 |
| 0x0F | COUNT | R | [9:0] last fb count over 256 reference cycles | 0 |
| 0x10 + 3i | STORED_RING | R | codes stored for N = 8 + 2i: [3:0] band, [15:8] offset | 8, 128 |
| 0x11 + 3i | STORED_LOOP | R | [7:0] icp16, [15:8] gain | 64, 128 |
| 0x12 + 3i | STORED_DETECTOR | R | [1:0] zeta, [7:3] first delay code, [12:8] last delay code, [13] partial | |
| 0x1F | PUMP_SCALE | R/W | [9:8] index i of N = 8 + 2i, [7:0] scale of that N in 1/128. A write with scale 0 only selects i. A read returns i and its scale. | i = 0, scales from `pll_bounds.svh` |
| 0x20 + 2k | BOUND_ICP16 | R/W | set k = 4 · zeta + speed class: [7:0] icp16 minimum, [15:8] maximum | `pll_bounds.svh` |
| 0x21 + 2k | BOUND_GAIN | R/W | [7:0] gain minimum, [15:8] maximum | `pll_bounds.svh` |

A bound set whose minimum exceeds its maximum is empty, and the search skips that damping code. A PUMP_SCALE write with any of bits 15:10 set is ignored.

## Tests

`tb/run_logic.sh` runs the Icarus reset test and the logic bench and prints `reset_unknowns` and `failures` for the `logic` bench of `signoff/pll.toml`. You can run one case of the bench with `build/bin/logic_bench CASE` (registers, trim, detector, n16, n8, nstep, empty, unlocked), and set `LOGIC_BENCH_TRACE=1` to print every sequencer state change. The bench closes the loop around the loop model with the first-cut parameters of the model's tests (`model/tests/first_cut.hpp`) and a window of 1024 edges to keep its run time near 35 s. Icarus cannot read array parameters, so the reset test reads the bound table, the pump scale and the search steps through functions that `tb/bounds_functions.py` writes from `pll_bounds.svh`. The bench reads the pump scale back at N = 8, 14 and 16, checks icp against it and against the reset values of `pll_bounds.svh`, and writes a new scale at N = 8 to see icp follow it. It checks the reset of `STEP` against the same file, and the n16 case runs two searches with steps of 6 and 10 codes, one in each order, that find no better neighbour. Every code they try must be one of the halving steps of its own axis.
