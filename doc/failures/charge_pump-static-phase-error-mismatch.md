# Static phase error under mismatch over 20 ps

The row static_phase_error_mismatch allows 20 ps over 20 seeds and three control voltages at code 100. The last pump gave 22.1 ps at tt and 28.6 ps at ss, and stopped at ff on an operating point of seed 14. Every figure here is from `signoff sim signoff/pll.toml mismatch` on the schematic with wire_scale 1.0, in build/pump.

Most of the error is charge, not current. While the pump is idle its source and sink run through the dummy switches, and psum and nsum sit just off the dummy node. When up or dn turns on, these nodes move to the same offset from vctrl, and their capacitance takes the charge from vctrl. They give it back to the dummy node when the pulse ends. Any difference between the dummy node and vctrl therefore leaves about 0.05 fC a millivolt on vctrl every cycle (0.15 to 0.35 ps a millivolt at code 100 over the seeds). The balance amplifier sets that difference. With eight devices a side its offset is 9 to 12 mV sigma over the seeds, and a fixed charge weighs more in the seeds where the bias block gives a weak current (ibias_cp at 0.24 to 0.25 V against 0.30 V in seeds 7, 10 and 16, where the net charge moves only 0.02 to 0.03 fC a picosecond of phase).

The hand-over of the NMOS steering switches near the top of the window, which the earlier note blamed, is small. Without mismatch at ss and vctrl = vdd - 0.15 V the bench gives 2.1 ps once it starts cleanly (see attempt 2).

Attempt 1. Each steering switch was made a transmission gate from the complementary gate pair it already has, so that it conducts through the middle of the gate edge at both ends of the window. The added devices load psum and nsum, and without mismatch at ss and vdd - 0.15 V the error rose from 8.1 to 12.9 ps. The change was taken out. In the same runs the SLVT PFD set a flop by itself in seed 10 at ss (131 ps, see pfd-reset-pulse-slvt.md), and at tt seed 10 stopped the search with a phase out of reach.

Attempt 2. The bench's transient started under uic from the operating point. The BSIM-CMG internal nodes, which the operating point does not list, started at 0 V, and the kick pulled the dummy node 10 to 15 mV off its balance before the first edge. The transient now solves its own operating point under the same initial conditions, with both PFD flops idle. Without mismatch at ss and vdd - 0.15 V the error fell from 8.1 to 2.1 ps. With the pump unchanged, tt gave spe_max_ps 29.5 (seed 16 at 0.15 V, mean 2.0, sigma 5.4, run mm2-tt), and ss stopped at seed 10 on the PFD flop above.

Attempt 3. The amplifier had 16 devices a side in place of 8, the bias diode was nine one-fin devices in place of one nine-fin device, and the PFD flops were LVT again. The offset fell from 12 to 6.4 mV sigma, and the row was met at tt and ss:

| Corner | spe_max_ps | Mean (ps) | Sigma (ps) | Worst point | leak_max_na | Run |
|---|---|---|---|---|---|---|
| tt | 18.07 | 0.69 | 4.38 | seed 7, 0.35 V | 9.11 | mm3-tt |
| ss | 13.97 | 2.45 | 5.02 | seed 7, 0.3325 V | 3.16 | mm3-ss |
| ff | none | | | seed 16, 0.585 V, 25.64 ps | | mm3-ff |

At ff the bench passed its 20 minutes after 56 of 60 points, the worst of which gave 25.64 ps. The worst points all sit in the seeds with the weak bias current. The 9.11 nA at tt is one point (seed 11, 0.55 V, pump off), where every other point stayed under 1 nA. The wider amplifier also raised its systematic offset at ss and the top of the window from 4.7 to 9.7 mV (its diode node sits higher), and the up/down match there from 1.53 to 2.73 % (benches/charge_pump.sp, runs cp3-*). This pump was taken out again, because the model bench's pump deck (`pump_dc`) then lost four of its 102 operating points at ff to NaN, with the wider amplifier and with the split diode each on its own, whether each point started from the last one or from scratch (build/pump/pumpdc2-ff, pd5-*, pd7).

Attempt 4. The pump of the first note is kept, with the PFD of attempt 2 of pfd-reset-pulse-slvt.md and the bench's clean start of attempt 2. The row is met at tt and ss (runs mm4-tt and mm4-ss):

| Corner | spe_max_ps | Mean (ps) | Sigma (ps) | Worst point | leak_max_na |
|---|---|---|---|---|---|
| tt | 10.21 | 0.24 | 3.78 | seed 9, 0.15 V | 0.94 |
| ss | 14.71 | 1.05 | 4.59 | seed 15, 0.515 V | 4.45 |

The earlier 29.5 ps of seed 16 at tt (attempt 2) came with the SLVT flops. The ss leakage of 4.45 nA is one point (seed 13, 0.515 V, pump off) over the plan's 4 nA. The bench was not run at ff with this set, because one run there takes over 20 minutes. For the operating point of seed 14 at ff the bench now also tries the last point found at the same control voltage and the nominal point with the pump off. By hand, seed 14 at vctrl = vdd/2 converged from seed 13's point (build/pump/ff14), where it had failed from the nominal guess and from none.

Still open: the amplifier's offset (9 to 12 mV sigma with eight devices a side), the bias block's output spread, which the pump passes on to every current, and the bench's largest step of 5 ps, which leaves about 0.1 fC of charge noise a run (seed 10 at tt moved 0.13 fC from 3 to 7 ps of phase with a 0.5 ps step, and -0.02 fC with 5 ps). A wider amplifier needs a pump deck that reaches the one-sided operating points at ff, for example from short transients in place of DC points.

## At the bound codes

The bench used to measure at code 100, which the bounds of that time never reached (icp16 9 to 33). At code 25, seed 9, tt and vctrl 0.15 V the error was 52.3 ps, mostly a fixed charge of about 1.3 fC. Its search also printed a probed end of a bracket as the figure when it ran out of runs (19.995 ps at ff). The bench now reads the pump codes from rtl/pll_bounds.svh, and a search that does not settle to 0.25 ps fails the run.

Two things made the charge noisy. A largest step of 5 ps left 0.1 to 0.25 fC of noise a run, because these models get no step control from ngspice's truncation error: every run took exactly its largest step. At 1 ps the charge of seed 1 at vctrl 0.15 V (wire_scale 2, code 100) lay on a line through four phases within 0.005 fC, and 2 ps stays within 0.01 fC of it. A run now starts about 120 ps before its edge and stops 150 ps after it, since no charge flows past that, so it takes under 200 steps. A first secant step of a fraction of a picosecond turned the remaining noise into a slope a tenth of the true one, so the first step is now at least 2 ps.

The cause of the large errors is the steering switches at the window's ends. With vctrl at 0.15 V the PMOS output switch sees only psum as its gate drive (its gate goes to 0 V), and the first-cut switch of 256 RVT fins carried 1 uA a fin with psum at 0.21 to 0.33 V, deep in weak inversion. The NMOS switch sits the same way at the top of the window. psum then moved slowly and far between the dummy and the output switch, and its capacitance swapped charge with vctrl by the switches' threshold difference and the amplifier's offset. The bias block's output spread makes it worse: in seed 9 ibias_cp sits at 0.238 V against 0.327 V, and the slope of the net charge against phase fell from 96 to 43 uA at code 100. Taking the bench's draws of seed 9 at tt, code 136 and vctrl 0.15 V one group at a time (run folder pump/dev/g), the error was 26.2 ps with every draw, 12.3 ps without the switches' draws, 10.0 ps without the bias block's and 23.7 ps without the amplifier's.

Attempt 5. SLVT switches of 64 fins ran faster, but leaked up to 13 nA into vctrl at ss and 125 C with the pump off, and LVT ones 4.7 nA at code 255 (nominal operating points, pump/dev/leak), both over the 4 nA budget. The switches stay RVT. Each is now 64 PMOS or 40 NMOS fins, a quarter of the first cut, as eight devices. On the bench's draws of the bias block and PFD for seeds 2, 5, 7, 9 and 10 at tt (four of them with the weakest bias current), with the pump's own draws paired between designs, the worst of ten points at code 136 fell from 6.99 ps to 3.73 ps and the rms from 3.48 to 2.0 ps (pump/dev/pair_*). Leakage with the pump off stays at 1.42 nA or less at ss (nominal, code 255).

With this pump and the bound table from the tt, ss and ff characterisations (pump codes 90, 92 and 110), the mismatch bench gave:

| Corner | spe_max_ps | Worst point | Mean (ps) | Sigma (ps) | leak_max_na | cpu_s | Run |
|---|---|---|---|---|---|---|---|
| tt | 6.09 | seed 16, code 90, 0.55 V | 0.48 | 2.02 | 0.59 | 1191 | pump/mm-tt |
| tt, wire_scale 2 | 6.71 | seed 16, code 90, 0.55 V | | | not run | 1011 | pump/mm-tt-w2 |
| ss | 10.46 | seed 4, code 90, 0.515 V | 1.13 | 2.95 | 1.13 | 1194 | pump/mm-ss2 |
| ff | none, 5.51 over 11 seeds | seed 7, code 90, 0.585 V | 0.15 | 1.75 | 1.52 | 1665 at the time-out | pump/mm-ff |

At ff the bench passed its 30 minutes after 11 of 20 seeds: its charge runs take about 6 s there against 2.7 s at tt.

The first ss run (pump/mm-ss) read 41.6 ps at seed 13, code 90 and 0.515 V. Its operating point there was a second DC solution: the bias core at several times its current (its vbp at 0.142 V against 0.374 V), ibias_cp at 0.408 V, the balance amplifier at its rail and the dummy node 192 mV below vctrl. The guesses from the nominal point and from none both ended there, and a guess with the dummy node at vctrl and the source bias at vdd/2 found the balanced solution of the same netlist (ibias_cp 0.267 V, dummy node 5 mV off). The bench now refuses an operating point whose dummy node sits more than 50 mV off vctrl and tries that guess. Whether the bias core can settle in that state from a supply ramp is for the bias block's start-up bench to show.

The bench takes about 20 CPU-minutes a corner at tt and ss with three pump codes, twice the plan's 10, and about 45 at ff by the seeds it finished: a charge run of about 200 steps at 2 ps and its operating point take 2 to 6 s, and a point needs two or three runs.

The pump's block deck at ss with R and C at 0.8 stalled in one transient, code 136 at 0.515 V, during the pump-off window, at 6.98 ns in the first attempt and at 8.09 ns with the drivers' edges at 21 ps in place of 20 ps (runs pump/cp-ss-rc08 and cp-ss-rc08b, "Timestep too small" at the bench's PWL source). The deck therefore fails at that crossing; its other eleven points were read.
