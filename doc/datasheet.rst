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

LOOP_TABLE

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
       to 125 C at tt. Starts in 15 to 45 ns.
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
       band 4).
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

RANGE_TABLE
