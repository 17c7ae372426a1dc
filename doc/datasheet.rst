nasturtium-clock datasheet
==========================

nasturtium-clock is an integer-N charge-pump PLL for one accelerator tile. It
makes 2.0 to 4.0 GHz in 500 MHz steps from a 250 MHz reference, on a 0.70 V
supply (5 % either way) from -40 to 125 C, on the ASAP7 predictive kit. This
page covers the analog blocks as built so far. The logic, the loop model, the
duty corrector and the tile gate are not built yet, so their rows are open.

Every figure names the run that made it and comes from the transistor
schematics (no block is drawn). Block figures come from each block's own
bench deck, run with ``benches/dev/run_deck.sh benches/BLOCK.sp CORNER``
(``make bench-BLOCK CORNER=...``). Loop and range figures come from the
sign-off benches ``loop`` and ``ring`` (``make lock``, ``make ring``).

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

The loop bench presets band, offset and vctrl for 4 GHz at N = 16 and runs
the two runs described in the README (a 400 ns settling run with a fitted
oscillator, and ten cycles of the whole transistor deck). Figures are from
``signoff run signoff/pll.toml`` (bench ``loop``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Static phase error (ps)
     - 1.49
     - 0.64
     - 1.50
     - settling
   * - Error 25 cycles before the end, spread about the mean (ps)
     - 0.06
     - 0.44
     - 0.001
     - settling
   * - Power at 4 GHz with the 20 fF tile load (mW)
     - 1.23
     - 1.29
     - 1.25
     - transistors
   * - Pump code (uA) for about 8 MHz
     - 75
     - 147
     - 55
     - oscillator runs
   * - Oscillator gain at the preset (GHz/V)
     - 2.93
     - 1.24
     - 5.01
     - oscillator runs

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
     - Two dynamic flops with keepers, NOR reset through three long
       inverters, complementary outputs aligned by a pass gate.
     - Reset pulse 51 ps at tt, 71 ps at ss, 39 ps at ff. Linear through
       zero with no dead zone (1.8 ps out for 2 ps in at tt).
   * - ``unlock_detector``
     - Static master-slave flops sampling up at ref and dn at fb through
       two slow inverters.
     - No slip in lock within +/-100 ps at every corner, a slip on each
       missing edge.
   * - ``vc_comparator``
     - StrongARM latch with buffered outputs into a NOR latch.
     - Resolves 0.25 mV at every corner without mismatch. About 0.04 fC of
       kickback into vctrl a cycle. Offset about 21 mV sigma under device
       mismatch.
   * - ``charge_pump``
     - Binary-weighted SLVT sources and LVT sinks with code switches, joined
       into one node on each side and steered by one RVT pair to vctrl or to
       a dummy node held by a buffer. An OTA holds a replica node at vctrl
       (active mirror). 87 devices.
     - 127.1 uA up and 127.1 uA down at code 128 and tt. Worst mismatch over
       codes 32 to 255 and vctrl 0.15 V to vdd - 0.15 V: 0.49 % at tt,
       1.09 % at ss, 0.60 % at ff. Leakage with pump_en low at most 1.10 nA
       (ff at 125 C). 0.07 fC net a cycle for a 50 ps reset pulse at tt.
   * - ``loop_filter``
     - R, C = 17 pF and C3 = C/11, R of 3, 4, 5 or 6 kOhm by the damping
       code through transmission gates, preset switch of long RVT devices.
     - R within 2 % of its code at every corner. Leakage into vctrl at most
       1.31 nA (ff at 125 C, vctrl 0.55 V).
   * - ``vi_converter``
     - Eight equal band steps and an offset DAC of 1.22 band steps from
       ibias_vi, copied at 4/3, less a fixed sink that lowers band 0, plus an
       SLVT pair with a switched degeneration for the gain.
     - Kvco 2.78 GHz/V at gain code 128 (tt, window at band 4, offset 128). A
       gain step at vctrl = vref leaves the ring unmoved to 6 digits. Ring
       and V-to-I draw 1.03 mW at 4.02 GHz (tt).
   * - ``ring``
     - Three current-starved LVT inverters with 40 nm starving devices, a
       100 fF load on each phase and dummy loads on p1 and p2.
     - See the range rows below. Supply sensitivity 0.15 % per 10 mV (tt,
       band 4), measured before the V-to-I range change and not run since.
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
     - 65.9 ps at code 0 to 190.5 ps at code 31 at tt, steps 3.84 to
       4.14 ps. Steps 5.8 to 6.2 ps at ss and 2.4 to 2.9 ps at ff, monotonic
       at every corner.
   * - ``phase_sampler``
     - Three TSPC flops with weak keepers behind the fixed isolating
       inverters (n1/p2). 51 devices.
     - Right state at the middle of all six states at every corner. Clock to
       output 27 to 30 ps at tt. Kick into a ring phase 0.19 mV at tt.

Range
-----

The ring bench measures both ends of every band with vctrl at vref and the
gain code at 128, with the real bias block, the output buffer on the 20 fF
tile load and gate loads for the divider, phase sampler and pump. Figures are
from ``signoff run signoff/pll.toml`` (bench ``ring``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 at offset 0 (GHz)
     - 1.260
     - 1.006
     - 1.712
     - at most 2.0
   * - Highest frequency, band 7 at offset 255 (GHz)
     - 6.870
     - 4.630
     - 10.29
     - at least 4.0
   * - Least overlap of adjacent bands (% of the narrower)
     - 21.6
     - 22.9
     - 20.8
     - at least 10
   * - Same three with wire loads doubled
     - 1.259, 6.864, 21.6
     - 1.005, 4.627, 22.9
     - 1.711, 10.27, 20.9
     - printed only
   * - Control window at band 4, offset 128, vctrl 0.15 V to vdd - 0.15 V (GHz)
     - 4.44 to 5.55
     - 3.36 to 3.92
     - not measured (the operating point at vdd - 0.15 V gave NaN)
     - none

.. image:: tuning_tt.png
