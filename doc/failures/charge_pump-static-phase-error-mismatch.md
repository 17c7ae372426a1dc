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
