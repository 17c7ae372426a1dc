nasturtium-clock datasheet
==========================

nasturtium-clock is an integer-N charge-pump PLL for one accelerator tile. It
makes 2.0 to 4.0 GHz in 500 MHz steps from a 250 MHz reference, on a 0.70 V
supply (5 % either way) from -40 to 125 C, on the ASAP7 predictive kit. This
page covers the analog blocks, the loop on transistors and the loop model as
built so far. The duty corrector, the tile gate and the logic's OpenROAD flow
are not built yet, so their rows are open. The controller's operation and
register map are in ``rtl/README.md``.

Every figure names the run that made it. Block and loop figures come from the
transistor schematics (no block is drawn), and the loop model's figures come
from the model. Block figures come from each block's own bench deck, run with
``benches/dev/run_deck.sh benches/BLOCK.sp CORNER`` (``make bench-BLOCK
CORNER=...``), or from the command bench that the figure names. Loop, range
and model figures come from the sign-off benches (``signoff sim
signoff/pll.toml BENCH --corner C``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
     - R and C scale
   * - tt
     - typical
     - 0.700 V
     - 25 C
     - 1.0
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - 1.2
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - 0.8

Loop
----

The loop bench presets band, offset and vctrl for 4 GHz at N = 16, trims vctrl
on the whole transistor deck with the pump off, and runs the settling, the
transistor and the phase-step runs described in the README. Figures are from
``signoff sim signoff/pll.toml loop --corner C`` (schematic, with the
oscillator and dividers of the settling run behavioural and fitted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Band, offset and pump code found for 4 GHz
     - 12, 220, 44
     - 14, 210, 51
     - 10, 229, 42
     - oscillator runs
   * - Oscillator gain on the loop deck (GHz/V)
     - 4.97
     - 3.55
     - 6.58
     - pump-off passes
   * - vctrl for 4 GHz on the loop deck (V)
     - 0.3512
     - 0.3336
     - 0.3689
     - pump-off passes
   * - Static phase error (ps)
     - 0.46
     - 0.66
     - 0.003
     - settling
   * - Spread of the last 25 errors about their mean (ps)
     - 0.62
     - 1.49
     - 0.08
     - settling
   * - Largest departure from the static error, ten cycles (ps)
     - 3.04
     - 4.31
     - 3.25
     - transistors
   * - Fed-back frequency against 4 GHz (%)
     - 0.0064
     - 0.0119
     - 0.0084
     - transistors
   * - Power at 4 GHz with the 20 fF tile load (mW)
     - 1.75
     - 1.53
     - 2.10
     - transistors
   * - Phase step: peak and control excursion (ps, mV)
     - 20.0, 0.53
     - 20.0, 0.87
     - 20.0, 0.77
     - phase step
   * - Phase step: model against transistors (%)
     - 3.12
     - 2.25
     - 3.79
     - phase step and model

These come from the runs int/loop2_tt, loop2_ss and loop2_ff, on the
committed circuits. The plot below is from an earlier settling run at tt, made
before the V-to-I and PFD changes of this release.

.. image:: lock_tt.png

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Design
     - Main figures (block bench, schematic)
   * - ``bias``
     - Vgs-over-R reference with a long sense device and a start-up kick,
       mirrored to two 10 uA outputs. vref is vdd/2 from two 100 kOhm
       resistors with 8 pF. A constant-gm core was tried first and dropped
       (its current rose with temperature and went with 1/R squared). The
       kick reaches the core through 1 pF, and 20 MOhm into the core keeps
       its zero-current state from being a DC solution.
     - 10.00 uA at tt, 8.33 uA at ss, 12.38 uA at ff. Starts in 16.1 to
       43.9 ns over the corners and crossings (bias bench, 10 ns supply
       ramp).
   * - ``pfd``
     - Two dynamic LVT flops with keepers, an SLVT NOR reset through five
       SLVT inverters, complementary SLVT outputs aligned by a pass gate.
     - Reset pulse 39.6 ps at tt, 53.5 ps at ss, 31.0 ps at ff, 44.0 ps at
       ss and -40 C, 40.2 ps at ff, 0.665 V and 125 C, 53.5 ps and 31.0 ps
       at the R and C crossings (runs build/pump/pfd2-*). Over the plan's
       50 ps at ss, because the reset loop's delay spreads 1.73 to 1 from ff
       to ss and the window allows 1.67.
   * - ``unlock_detector``
     - Static master-slave flops sampling up at ref and dn at fb through
       two slow inverters.
     - No slip in lock within +/-100 ps at every corner, a slip on each
       missing edge.
   * - ``vc_comparator``
     - StrongARM latch with an SLVT input pair (4 fins, 40 nm), buffered
       outputs into a NOR latch, and a 5-bit offset trim of two
       complementary binary capacitor banks on the integrating nodes (code
       16 the middle, a higher code lowers the trip point).
     - Trim reach about +68 to -71 mV, 4.1 mV a step near the middle (tt).
       Resolves 2 mV after an opposite 20 mV decision at every corner and
       crossing; slowest decision 754 ps (ss, -40 C). Under 20 seeds of
       mismatch the offset is 16.2 to 18.0 mV sigma and the worst residual
       after the trim search 3.85, 4.01 and 4.34 mV at tt, ss and ff
       (comparator bench).
   * - ``charge_pump``
     - Binary-weighted sources and sinks with code switches, steered to
       vctrl or to a dummy node by RVT switches of 64 PMOS and 40 NMOS fins,
       eight devices each. While up and dn are both low the real source and
       sink meet at the dummy node, and an amplifier with eight devices a
       side trims the source bias until the dummy node sits at vctrl, so the
       output devices themselves are matched (active mirror).
     - About 1 uA a step from a 10 uA bias (133.7 uA at code 136, tt; 131.2
       at ss, 136.1 at ff). Worst up/down match over codes 96, 136, 200 and
       255 at vctrl 0.15 V, vdd/2 and vdd - 0.15 V: 0.37 % at tt, 4.52 % at
       ss (0.515 V, code 255; 2.36 % at code 136), 0.89 % at ff, 0.36 % at
       ss and -40 C, 0.78 % at ff, 0.665 V and 125 C, 0.50 % at ff with R
       and C at 1.2. The current falls 8 to 15 % at the bottom of the window
       against its middle (worst at ss, code 255). Leakage with pump_en low
       at most 2.14 nA (ss, code 255, 0.515 V). Block deck runs
       /work/runs/pump/cp-tt, cp-ss, cp-ff, cp-ss-cold, cp-ff-hot and
       cp-ff-rc12. At ss with R and C at 0.8 one transient (code 136, 0.515 V)
       stalled in the pump-off window in both attempts (runs cp-ss-rc08 and
       cp-ss-rc08b, the second with 21 ps edges), so the deck fails there;
       its other points give 4.47 % and 2.16 nA.
       Static phase error over 20 seeds of mismatch at the bound table's
       pump codes (90, 92 and 110) and three control voltages, with the PFD
       above (mismatch bench): at most 6.09 ps at tt (seed 16, code 90, 0.55 V,
       run /work/runs/pump/mm-tt) and 10.46 ps at ss (seed 4, code 90,
       0.515 V, run mm-ss2). At ff the bench passed its 30 minutes after 11
       of 20 seeds, whose worst point was 5.51 ps (seed 7, code 90, 0.585 V,
       run mm-ff). Leakage with the pump off at most 0.59 nA at tt and
       1.13 nA at ss over the seeds.
   * - ``loop_filter``
     - R, C = 17 pF and C3 = C/11, R of 3, 4, 5 or 6 kOhm by the damping
       code through transmission gates, preset switch of long RVT devices.
     - R within 2 % of its code at every corner. Leakage into vctrl at most
       1.31 nA (ff at 125 C, vctrl 0.55 V).
   * - ``vi_converter``
     - The band reference carries a filtered copy of the bias current
       (250 kOhm, 16 pF to vdd, 40 kHz) on 200 nm devices and a
       supply-tracking share through 21.6 kOhm from vdd, sized so that the
       ring's frequency does not follow the supply. Sixteen
       thermometer-decoded cells 10 % apart copy it. The offset is eight
       binary resistor legs across half of vdd, held by a small amplifier,
       through a 125 kOhm and 1.28 pF pole (1 MHz) that fast_settle shorts. A degenerated pair adds the gain
       code's share of vctrl - vref. The output diodes set the ring's
       starving devices at 10/3 of their current.
     - Offset step 0.045 to 0.059 % at tt (bands 15, 8 and 0). Under 20
       seeds of mismatch the offset DAC is monotonic in every seed that
       converged, with a worst DNL of 1.17 LSB at tt, 0.83 at ss and 1.52
       at ff. One seed's sweeps do not converge at tt and one at ff, so the
       bench fails there. The code-0 current at band 8 spans 0.29 to 2.21
       of nominal at tt. The ring moves 0.043, 0.048 and 0.156 % for 10 mV
       on vdd at 10 MHz (vctrl at vref) and 3.19, 3.98 and 2.55 % at fixed
       codes from -40 to 125 C at tt, ss and ff. V-to-I bench runs
       int/vi_tt, vi3/vi_ss2 and vi3/vi_ff, schematic. Current noise into a
       held ring phase 14.9e-15 per Hz of the squared current at 1 MHz and
       11.6e-15 at 10 MHz (tt, .noise, before the offset legs' switches
       became RVT). The spread, the drift at tt and ss, the supply move at
       ff and the two seeds miss the plan.
   * - ``ring``
     - Three current-starved LVT inverters with 40 nm starving devices. Each
       phase is loaded by the drain capacitance of 4000-fin devices held
       off, so the capacitor spread does not set the frequency, and dummy
       loads balance p1 and p2.
     - See the range rows below.
   * - ``restore_buffer``
     - Two inverters from the phase load size.
     - Edges 6.9 ps at tt.
   * - ``div2_tspc``
     - Nine-transistor TSPC toggle with an output inverter.
     - Divides from 1.5 GHz to beyond 10 GHz at ss.
   * - ``div_counter``
     - Synchronous 3-bit down counter of TSPC flops with keepers, loading
       sel at the terminal count, retimed output.
     - Divides by sel + 4 with no short cycle on a sel step. Clock to fb
       24 ps at tt.
   * - ``output_buffer``
     - Four inverters from the phase load size to 56/84 fins.
     - Duty 50.1 % at tt with edges under 12 ps into 20 fF. 74 uW at 4 GHz.
   * - ``sample_delay``
     - Two RC-loaded stages, each with five binary-weighted switched
       capacitors (NMOS switches of 1 to 16 fins). 32 devices.
     - Range 139.9 ps at tt, 206.7 ps at ss and 94.6 ps at ff, 102 to 192 ps
       at the crossings. Steps 4.23 to 4.66 ps at tt and 2.80 to 3.19 ps at
       ff, positive at every corner and crossing. dly must change in the
       reference's high half, because a change in the low half can give an
       extra sampler edge.
   * - ``phase_sampler``
     - Three TSPC flops with weak keepers behind the fixed isolating
       inverters (n1/p2). 51 devices.
     - Right state at the middle of all six states at every corner. Clock to
       output 27 to 30 ps at tt. Kick into a ring phase 0.19 mV at tt.

Range
-----

The ring bench measures both ends of all 16 bands with vctrl at vref and the
gain code at 128, with the real bias block, the output buffer on the 20 fF
tile load and gate loads for the divider, phase sampler and pump. Every figure
is from ``signoff sim signoff/pll.toml ring --corner C`` with the crossing's
``--at`` settings (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, R and C 0.8
     - ff, R and C 1.2
     - ss, -40 C
     - ff, 0.665 V, 125 C
     - Limit
   * - Lowest frequency, band 0 at offset 0 (GHz)
     - 1.327 *
     - 1.245 *
     - 1.508 *
     - stops
     - 0.994 +
     - 1.179 *
     - 1.622
     - at most 2.0
   * - Highest frequency, band 15 at offset 255 (GHz)
     - 5.230 *
     - 4.551 *
     - 6.208 *
     - stops
     - 4.429 +
     - 4.353 *
     - 6.111
     - at least 4.0
   * - Least overlap of adjacent bands (%)
     - 34.4 *
     - 31.3 *
     - 36.5 *
     - stops
     - 38.9 +
     - 32.2 *
     - 31.4
     - at least 10
   * - Control window at band 8, offset 128 (GHz)
     - 1.78 to 3.87 *
     - 1.74 to 3.37 *
     - 1.97 to 4.63 *
     - stops
     - 1.33 to 3.21 +
     - not measured
     - 2.31 to 4.43
     - none

Figures marked * were made with the fixed-current filter at 1 MOhm and 8 pF
and those marked + with no filter. Both netlists have the same operating
point as the committed one (250 kOhm, 16 pF) to within the filter
resistor's gate-leakage drop. At ss with R and C at 0.8 the bench stops at
the operating point of one code (band 9, offset 0, on the committed
netlist), which ``signoff/pending`` lists.

.. image:: tuning_tt.png

Loop model
----------

The model bench characterises the blocks at the corner (``benches/characterise/``)
and evaluates the linearised loop over every code inside the search bounds at
N = 8 to 16, and the event-driven model around the Verilated ``pll_ctrl``.
Random jitter is an estimate from ``.noise`` densities and the ring's impulse
sensitivity function.

The pump code follows N as icp16 · PUMP_SCALE(N) / 128, where the scale
carries the ratio of the ring's Kvco at 4 GHz to that at N times the reference
(``rtl/README.md``). The bound table in ``rtl/pll_bounds.svh`` and the scale
are generated by ``make bounds`` from the characterisations of the model bench
runs signoff/model-tt, model-ss and model-ff and of the run model-ss-rc08 at ss
with R and C at 0.8,
each crossed with R and C at 0.8, 1 and 1.2 of nominal. The search's first step
is 1 icp16 code and 24 gain codes, each about 6 % of fc. The figures below are
``build/bin/pll_model`` on that table and each corner's parameters (model,
seed 1), as the model bench computes them after its characterisation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Least phase margin inside the bounds, N = 8 to 16 (deg)
     - 47.6
     - 45.01
     - 45.01
     - at least 45
   * - Bandwidth over the same codes (MHz)
     - 7.00 to 11.6
     - 6.39 to 10.3
     - 5.32 to 11.9
     - 5 to 12
   * - Integrated jitter at 4 GHz, estimate (ps rms)
     - 10.4
     - 10.5
     - 13.7
     - at most 5
   * - N step 12 to 14: error at 400 ns (ps), shortest pulse (%)
     - 38.0, 48.6
     - 39.95, 49.7
     - 58.1, 48.8
     - 40, 40
   * - Calibration: jitter ratio, largest step error (ps)
     - 1.012, 39.07
     - 0.999, 37.3
     - 1.002, 70.1
     - 1.10, 40
   * - Search from the lowest-bandwidth code: jitter ratio, step error (ps)
     - 1.18, 51.6
     - 1.12, 42.7
     - 1.20, 89.8
     - 1.10, 40
   * - Detector: discordant pairs without and with ripple
     - 0, 0
     - 3, 2
     - 1, 3
     - 0
   * - Detector: one search step over the reading spread, without and with ripple
     - 0.12, 0.027
     - 0.029, 0.27
     - 0.020, 0.14
     - above 1
   * - Passive crossings, worst: phase margin (deg), bandwidth (MHz)
     - 45.02, 5.00 to 10.8
     - 45.01, 5.75 to 11.997
     - 45.01, 5.00 to 11.9
     - 45, 5 to 12

The jitter, the N step and the calibration step at ff and the low-start
step errors are set by the ring's random
phase, which the noise on its shared bias dominates (see Phase noise), and the
detector cases by the reading's spread against the move of one search step.
Each is listed in ``signoff/pending`` with its best figure. With R and C at 0.8
at ss the same table gives 45.8 deg and 5.47 to 11.9 MHz.

Phase noise
-----------

The ring's phase noise and the random jitter are estimates from simulated
sensitivities and device noise (model, from the schematic characterisation),
because ngspice has no periodic noise analysis and its devices are silent in
transient. The characterisation takes the ring's noise at the band that makes
4 GHz at N = 16, in two parts.

Noise on the shared bias (vbn and vbp) moves the current of all three stages
together, so it is a frequency noise of the whole ring. A transient with 1 uA
steps into vbn and out of vbp gives the ring's frequency against each gate
voltage. At eight points of one cycle, with the phases held, ``.noise`` then
takes fm_vbn · v(vbn) + fm_vbp · v(vbp) with the bias block and the whole V-to-I
in the deck. The model adds this part as S_φ(f) = S_f(f) / f², with no stage
count or ISF weight.

The stages' own devices act on their own output nodes. A second ``.noise`` at
each point holds the ring's gates on noiseless copies of vbn and vbp and takes
the current noise into p0. The impulse sensitivity function comes from 32
kicks of 1 fC in one transient. White noise is weighted by the ISF's rms, and
each conducting device's flicker by the ISF's mean over its own window, with
the NMOS and PMOS sides added in power.

Every fitted density is raised where needed to lie on or above the simulated
density from 100 kHz to 125 MHz. Bias noise near three times the ring
frequency folds down to the offset, and twice its density there is added to
the white floor.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Band and frequency of the noise runs (GHz)
     - 12, 3.99
     - 13, 3.81
   * - Ring frequency against vbn and vbp (GHz/V)
     - 28.2, -23.2
     - 20.4, -15.1
   * - Bias frequency noise, white, as S_f / f0² (1e-15 per Hz)
     - 6.9
     - 6.3
   * - Bias flicker corner (kHz)
     - 375
     - 369
   * - Stage node noise, white (pA²/Hz), ISF rms, ISF mean per side
     - 161, 1.36, 0.74
     - 155, 1.46, 0.80
   * - Free-running ring at 1 MHz from 4 GHz: total, bias, stage nodes (dBc/Hz)
     - -71.1, -71.2, -88.6
     - -71.5, -71.6, -87.2
   * - Pump noise with both sources on, white (pA²/Hz)
     - 1579
     - 1600
   * - Integrated jitter at 4 GHz, 100 kHz to 125 MHz, worst code in the bounds (ps rms)
     - 10.2
     - 11.5

The noise figures come from the characterisation's noise runs alone, at the
band of 4 GHz (``build/noise/run_tt_final`` and ``build/noise/run_ss_b13``). The
jitter figures come from ``build/bin/pll_model`` with the bound table in the
tree, on these noise parameters merged into whole characterisations: at tt the
model bench run ``signoff sim signoff/pll.toml model --corner tt``
(``build/noise/model-tt``, which gave 9.01 ps before the pump's bias noise was
in its deck), and at ss the earlier ss characterisation of the model bench
(``build/signoff/integrator-model-ss``), because the model bench stopped in its
feedback run at ss and on a second run at tt. The dBc/Hz figures are from
``build/bin/pll_noise`` on the same parameters. The same noise runs, at the
middle band, also complete at ss 0.665 V and -40 C, ff 0.665 V and 125 C, ss
with R and C at 0.8 and ff with R and C at 1.2, where the bias's white
frequency noise is 1.1e-14 to 2.1e-14 per Hz (``build/noise/cross_*``). The V-to-I and bias changed
while these runs were made, so the figures move with the next model bench run
on the committed circuits.

The bias gives nearly all of the ring's noise. On their own, the stages'
devices would give about 1.3 ps at tt. Of the bias part at tt, about half comes
from the pair's path (loads, return mirror, tails and degeneration), which the
loop needs fast, and the rest from the band reference, DAC and output mirrors.
At the worst code the ring gives 8.5 ps and the pump with the loop resistor
5.6 ps at tt. The pump's noise is mostly the bias block's, through the pump's
bias input. The reference path (PFD, dividers and buffers) is not
characterised and enters as zero, so that part is missing from the estimate.
The event-driven model's noise sequences do not yet hold the ring's bias part,
so its N-step, calibration and detector cases see too little ring noise.

The plot shows each source at tt at the worst code of the bounds (zeta 3,
icp16 12, gain 166). You can
draw it again from other parameters with ``PARAMETERS=FILE make
phase-noise-plot PLOT_CODE="ZETA ICP16 GAIN"``.

.. image:: phase_noise_tt.png
