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
     - 12, 108, 42
     - 13, 206, 49
     - 10, 104, 40
     - oscillator runs
   * - Oscillator gain on the loop deck (GHz/V)
     - 5.22
     - 3.80
     - 6.84
     - pump-off passes
   * - vctrl for 4 GHz on the loop deck (V)
     - 0.3521
     - 0.3351
     - 0.3688
     - pump-off passes
   * - Static phase error (ps)
     - 2.78
     - 2.94
     - 2.48
     - settling
   * - Spread of the last 25 errors about their mean (ps)
     - 0.29
     - 0.97
     - 0.01
     - settling
   * - Largest departure from the static error, ten cycles (ps)
     - 4.88
     - 5.87
     - 6.35
     - transistors
   * - Fed-back frequency against 4 GHz (%)
     - 0.0129
     - 0.0163
     - 0.0174
     - transistors
   * - Power at 4 GHz with the 20 fF tile load (mW)
     - 1.17
     - 1.03
     - 1.41
     - transistors
   * - Phase step: peak and control excursion (ps, mV)
     - 18.6, 0.53
     - 19.5, 0.80
     - 19.5, 0.70
     - phase step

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
       resistors with 2 pF. A constant-gm core was tried first and dropped
       (its current rose with temperature and went with 1/R squared).
     - 10.02 uA at tt, 8.35 uA at ss, 12.39 uA at ff. Moves 5.7 % from -40
       to 125 C at tt. Starts in 15.6 to 34.2 ns over the corners and
       crossings, with the 50 fF gate decoupling and the four-device start-up
       pull-up in place.
   * - ``pfd``
     - Two dynamic flops with keepers, NOR reset through three 20 nm
       inverters, complementary outputs aligned by a pass gate.
     - Reset pulse 42.1 ps at tt, 57.8 ps at ss, 31.9 ps at ff, 48.9 ps at
       ss and -40 C, 41.6 ps at ff, 0.665 V and 125 C. Over the plan's 50 ps
       at ss, because gate delays spread 1.84 to 1 from ff to ss.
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
       vctrl or to a dummy node. While up and dn are both low the real
       source and sink meet at the dummy node, and an amplifier with eight
       devices a side trims the source bias until the dummy node sits at
       vctrl, so the output devices themselves are matched (active mirror).
     - About 1 uA a step (146 uA at code 147, tt). Worst up/down match over
       codes 16, 55, 147 and 255 at vctrl 0.15 V, vdd/2 and vdd - 0.15 V:
       0.41 % at tt, 1.53 % at ss, 0.89 % at ff, 0.45 to 1.45 % at the
       crossings. Leakage with pump_en low 0.55 to 1.88 nA over the corners
       and crossings.
   * - ``loop_filter``
     - R, C = 17 pF and C3 = C/11, R of 3, 4, 5 or 6 kOhm by the damping
       code through transmission gates, preset switch of long RVT devices.
     - R within 2 % of its code at every corner. Leakage into vctrl at most
       1.31 nA (ff at 125 C, vctrl 0.55 V).
   * - ``vi_converter``
     - The band current is vdd/2 over kit-type resistors, held by two small
       amplifiers, in 16 thermometer-decoded cells 10 % apart. The offset is
       eight binary resistor legs taking a share of the band current,
       through a 1 MOhm and 160 fF pole that fast_settle shorts. A
       degenerated pair adds the gain code's share of vctrl - vref.
     - Offset step 0.043 to 0.055 % at tt, 0.037 to 0.052 % at ss and 0.045
       to 0.055 % at ff (bands 0, 8 and 15). Under 20 seeds of mismatch the
       offset DAC is not monotonic (worst DNL about 33 LSB). The ring moves
       0.64 to 0.69 % for 10 mV on vdd at 10 MHz and 8.5 to 11.3 % at fixed
       codes from -40 to 125 C (V-to-I bench, run directly under each
       corner's header). These three miss the plan.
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
tile load and gate loads for the divider, phase sampler and pump. The corner
figures are from ``signoff sim signoff/pll.toml ring --corner C``; the
crossings were run with ``pllbench ring`` under each crossing's header
(schematic).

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
     - 1.353
     - 1.289
     - 1.569
     - 1.850 *
     - 1.073
     - 1.159 *
     - 1.707 *
     - at most 2.0
   * - Highest frequency, band 15 at offset 255 (GHz)
     - 5.263
     - 4.601
     - 6.302
     - 5.698 *
     - 4.578
     - 4.288 *
     - 6.217 *
     - at least 4.0
   * - Least overlap of adjacent bands (%)
     - 25.3
     - 24.9
     - 26.0
     - 24.6 *
     - 26.1
     - 26.4 *
     - 24.3 *
     - at least 10
   * - Control window at band 8, offset 128 (GHz)
     - 1.81 to 3.90
     - 1.80 to 3.41
     - 2.06 to 4.70
     - 2.43 to 4.52 *
     - 1.46 to 3.31
     - 1.46 to 3.26 *
     - 2.43 to 4.52 *
     - none

Figures marked * come from ``pllbench ring`` run directly under the
crossing's header on an earlier netlist. With the committed netlist the
bench stops at ss with R and C at 0.8 (band 6, offset 255, "timestep too
small"), which ``signoff/pending`` lists.

.. image:: tuning_tt.png

Loop model
----------

The model bench characterises the blocks at the corner (``benches/characterise/``)
and evaluates the linearised loop over every code inside the search bounds at
N = 8 to 16, and the event-driven model around the Verilated ``pll_ctrl``.
Figures are from ``signoff sim signoff/pll.toml model --corner C`` (model,
from that corner's schematic characterisation). Random jitter is an estimate
from ``.noise`` densities and the ring's impulse sensitivity function.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Least phase margin inside the bounds, N = 8 to 16 (deg)
     - 11.3
     - 11.8
     - no figure
     - at least 45
   * - Bandwidth over the same codes (MHz)
     - 5.1 to 27.7
     - 4.43 to 22.5
     - no figure
     - 5 to 12
   * - Integrated jitter at 4 GHz, estimate (ps rms)
     - 23.2
     - 28
     - no figure
     - at most 5
   * - N step 12 to 14: error at 400 ns (ps), shortest pulse (%)
     - 76.6, 48.9
     - 106, 49.6
     - no figure
     - 40, 40
   * - Calibration: jitter ratio, largest step error (ps)
     - 1, 105
     - 0.986, 127
     - no figure
     - 1.10, 40
   * - Search from the lowest-bandwidth code: jitter ratio, step error (ps)
     - 2.81, 181
     - 2.58, 209
     - no figure
     - 1.10, 40
   * - Detector: discordant pairs without and with ripple
     - 5, 1
     - 3, 2
     - no figure
     - 0
   * - Detector: one search step over the reading spread, without and with ripple
     - 1.96, 45.5
     - 0.0231, 27.9
     - no figure
     - above 1

The bound table is still the hand-written placeholder, and at ff the
characterisation's pump deck does not reach an operating point, so the model
gives no figure there.

.. image:: phase_noise_tt.png
