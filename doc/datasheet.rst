nasturtium-clock datasheet
==========================

nasturtium-clock is an integer-N charge-pump PLL for one accelerator tile. It
makes 2.0 to 4.0 GHz in 500 MHz steps from a 250 MHz reference, on a 0.70 V
supply (5 % either way) from -40 to 125 C, on the ASAP7 predictive kit. A
three-stage current-starved ring of LVT FinFETs is the oscillator. At every
reference edge a jitter detector samples the ring's six phase states, and its
reading drives a background search over the pump-current and ring-gain codes
(S. Dosho et al., "A Background Optimization Method for PLL by Measuring Phase
Jitter Performance", IEEE JSSC, 2005, sections III and V). The tile clock
passes a continuous duty-cycle corrector and a glitch-free gate that holds it
low until lock.

Every figure names the run that made it. Block and loop figures come from the
transistor schematics (no analog block is drawn on ASAP7, so wire loads are
estimated and doubled instead), and the loop model's figures come from the
model. Block figures come from each block's own bench deck, run with
``benches/dev/run_deck.sh benches/BLOCK.sp CORNER`` (``make bench-BLOCK
CORNER=...``), or from the command bench that the figure names. Loop, range
and model figures come from the sign-off benches (``signoff sim
signoff/pll.toml BENCH --corner C``). Only a sign-off whose last line reads
SIGNOFF PASS is signed off.

Block diagram
-------------

::

   ref 250 MHz --+--------> pfd --up/dn--> charge_pump --> loop_filter --vctrl--+--> vi_converter --vbn/vbp--> ring --p0 p1 p2--+
                 |           ^  |                                               |         ^ gain offset band                  |
                 |           |  +--> unlock_detector --slip_ref/slip_fb         +--> vc_comparator --vc_high                  |
                 |           +-- fb <-- div_counter (/4../8) <-- div2_tspc <-- restore_buffer <------------------------------ p0
                 |                                                                                                            |
                 +--> sample_delay (32 steps) --> phase_sampler <-- p0 p1 p2 --------------------------------------------------+
                                                   +-- s0 s1 s2 --> pll_ctrl --> icp gain offset band zeta sel dly lock   |
                                                                                                                          |
            tile (20 fF) <-- tile_gate (en = lock) <-- duty_corrector <-- output_buffer <--------------------------------- p0

Each analog block is one ngspice subcircuit in ``circuits/``. The controller
``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``, clocked by the
reference, with the divided ring clock fb as its second clock.

Ports
-----

The IP is delivered as the blocks of the diagram, connected as shown. These
are the pins that the tile and the chip see.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Pin
     - Direction
     - Width
     - Meaning
   * - vdd, vss
     - supply
     - 1 each
     - 0.70 V supply and ground of every analog block and of the logic
   * - ref
     - in
     - 1
     - 250 MHz reference clock, also ``pll_ctrl``'s clk_ref
   * - rst_n
     - in
     - 1
     - asynchronous reset of ``pll_ctrl``, active low
   * - tile
     - out
     - 1
     - tile clock, 2.0 to 4.0 GHz into 20 fF, held low until lock
   * - lock, loss_of_lock, loss_of_ref
     - out
     - 1 each
     - flags of ``pll_ctrl``; lock also opens the tile gate
   * - reg_addr, reg_wdata, reg_we
     - in
     - 6, 16, 1
     - register port, written on a reference edge with reg_we high
   * - reg_rdata
     - out
     - 16
     - register read data, read without a clock

Registers
---------

The register port is written on a reference edge with reg_we high and read
without a clock. Writes of values outside the listed range are ignored, and a
WINDOW write with either field out of range, or with bits 15:7 set, changes
neither field. A bound set whose minimum exceeds its maximum is empty, and the
search skips that damping code. A PUMP_SCALE write with any of bits 15:10 set
is ignored. The controller's operation (start-up, search, detector, N steps
and loss of reference) is described in ``rtl/README.md``.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 50 14

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x00
     - N
     - R/W
     - [4:0] ratio, 8 to 16, even
     - 16
   * - 0x01
     - L
     - R/W
     - [5:0] detector lag, 1 to 32 edges
     - 16
   * - 0x02
     - THRESHOLD
     - R/W
     - [15:0] reading of one pass that starts a background search, compared with the reading over 2^PASSES
     - 3000
   * - 0x03
     - SPREAD
     - R/W
     - [15:0] least lead of the current code's reading over a neighbour's before the search moves, in 1/65536 of the current code's reading
     - 410 (0.626 %)
   * - 0x04
     - STEP
     - R/W
     - [7:0] first icp16 step, [15:8] first gain step, each 0 to 64 codes and not both 0
     - ``pll_bounds.svh``
   * - 0x05
     - WINDOW
     - R/W
     - [3:0] log2 of the window, 4 to 12; [6:4] PASSES, log2 of the passes over the span, 0 to 6
     - 12 (4096 edges), 4 (16 passes)
   * - 0x06
     - COMMAND
     - W
     - bit 0 restart start-up, bit 1 run a background search, bit 2 clear loss_of_lock, recal_request and range_fail
     -
   * - 0x07
     - STATUS
     - R
     - bit 0 lock, 1 loss_of_lock, 2 loss_of_ref, 3 cal_fail, 4 recal_request, 5 trim_fail, 6 partial, 7 search_active, 8 startup_done, 9 range_fail
     - 0x040
   * - 0x08
     - SEQUENCER
     - R
     - [5:0] sequencer state, [7:6] mode (0 start-up, 1 locked, 2 search)
     - 0
   * - 0x09
     - READING
     - R
     - [15:0] last reading, low bits
     - 0
   * - 0x0A
     - READING_H
     - R
     - [7:0] last reading, bits 23:16, [15:8] readings taken (wraps)
     - 0
   * - 0x0B
     - LOOP
     - R
     - [7:0] icp16, [15:8] gain
     - 64, 128
   * - 0x0C
     - RING
     - R
     - [3:0] band, [15:8] offset
     - 8, 128
   * - 0x0D
     - DETECTOR
     - R
     - [4:0] first delay code, [9:5] last delay code, [11:10] zeta, [13:12] speed class
     -
   * - 0x0E
     - TRIM
     - R
     - [4:0] cmp_trim, [13:8] background steps taken
     - 16
   * - 0x0F
     - COUNT
     - R
     - [9:0] last fb count over 256 reference cycles
     - 0
   * - 0x10 + 3i
     - STORED_RING
     - R
     - codes stored for N = 8 + 2i: [3:0] band, [15:8] offset
     - 8, 128
   * - 0x11 + 3i
     - STORED_LOOP
     - R
     - [7:0] icp16, [15:8] gain
     - 64, 128
   * - 0x12 + 3i
     - STORED_DETECTOR
     - R
     - [1:0] zeta, [7:3] first delay code, [12:8] last delay code, [13] partial
     -
   * - 0x1F
     - PUMP_SCALE
     - R/W
     - [9:8] index i of N = 8 + 2i, [7:0] scale of that N in 1/128. A write with scale 0 only selects i. A read returns i and its scale.
     - i = 0, scales from ``pll_bounds.svh``
   * - 0x20 + 2k
     - BOUND_ICP16
     - R/W
     - set k = 4 · zeta + speed class: [7:0] icp16 minimum, [15:8] maximum
     - ``pll_bounds.svh``
   * - 0x21 + 2k
     - BOUND_GAIN
     - R/W
     - [7:0] gain minimum, [15:8] maximum
     - ``pll_bounds.svh``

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

Specification
-------------

The table gives every row of the specification and of ``signoff/pll.toml``
at each corner, with the run that made it. The rows at doubled wire loads and
the stretch rows are printed but gate nothing. A value marked missed stands in
``signoff/pending`` with its reason. The table is generated by
``make spec-table SPEC_RUNS="NAME=values.csv ..."`` (``doc/tools/spec_table.py``)
from the ``spec/values.csv`` of each named run, a later run replacing an
earlier one's values, so do not edit it by hand. The table below comes from
the clean-clone sign-off at 5119596 alone. Its sign-off step finished in
6794 s with every row as shown, and its CI then ran past 7200 s in the fault
check, so the faults of that run are not reported here.

.. spec-table begin

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - From
   * - range_low
     - at most 2 GHz
     - 1.27
     - 1.173
     - 1.443
     - clean-clone sign-off at 5119596
     - schematic
   * - range_high
     - at least 4 GHz
     - 5.016
     - 4.32
     - 5.957
     - clean-clone sign-off at 5119596
     - schematic
   * - band_overlap
     - at least 10 %
     - 35.01
     - 33.23
     - 37.24
     - clean-clone sign-off at 5119596
     - schematic
   * - phase_margin
     - at least 45 deg
     - 52.54
     - 49.86
     - 46.01
     - clean-clone sign-off at 5119596
     - model
   * - bandwidth_low
     - at least 5 MHz
     - 6.724
     - 5.468
     - 6.192
     - clean-clone sign-off at 5119596
     - model
   * - bandwidth_high
     - at most 12 MHz
     - 10.07
     - 8.35
     - 10.1
     - clean-clone sign-off at 5119596
     - model
   * - jitter
     - at most 5 ps
     - 8.15 (missed)
     - 7.798 (missed)
     - 10.59 (missed)
     - clean-clone sign-off at 5119596
     - model
   * - nstep_settle
     - at most 40 ps
     - 37.03
     - 32.09
     - 41.01 (missed)
     - clean-clone sign-off at 5119596
     - model
   * - nstep_pulse
     - at least 40 %
     - 48.71
     - 49.54
     - 48.88
     - clean-clone sign-off at 5119596
     - model
   * - calibration_jitter
     - at most 1.1 x
     - 0.9954
     - 0.9975
     - 0.9952
     - clean-clone sign-off at 5119596
     - model
   * - calibration_step
     - at most 40 ps
     - 43.38 (missed)
     - 47.25 (missed)
     - 79.15 (missed)
     - clean-clone sign-off at 5119596
     - model
   * - lock_typical
     - at least 1 0/1
     - 1
     - 
     - 
     - clean-clone sign-off at 5119596
     - schematic
   * - lock_corners
     - at least 1 0/1
     - 1
     - 1
     - 1
     - clean-clone sign-off at 5119596
     - schematic
   * - static_phase_error
     - at most 20 ps
     - 0.9185
     - 1.089
     - 0.3508
     - clean-clone sign-off at 5119596
     - schematic
   * - static_phase_error_mismatch
     - at most 20 ps
     - 12.86
     - 17.76
     - 18.24
     - clean-clone sign-off at 5119596
     - schematic
   * - power
     - at most 13 mW
     - 1.772
     - 
     - 
     - clean-clone sign-off at 5119596
     - schematic
   * - model_agreement
     - at most 20 %
     - 6.799
     - 7.521
     - 1.626
     - clean-clone sign-off at 5119596
     - schematic
   * - duty_low
     - at least 48 %
     - 49.06
     - 48.99
     - 48.95
     - clean-clone sign-off at 5119596
     - schematic
   * - duty_high
     - at most 52 %
     - 50.79
     - 51.02
     - 50.66
     - clean-clone sign-off at 5119596
     - schematic
   * - gate_pulse
     - at least 40 %
     - 48.51
     - 48.96
     - 49.54
     - clean-clone sign-off at 5119596
     - schematic
   * - logic_bench
     - at most 0 count
     - 0
     - 
     - 
     - clean-clone sign-off at 5119596
     - RTL
   * - logic_reset
     - at most 0 count
     - 0
     - 
     - 
     - clean-clone sign-off at 5119596
     - RTL
   * - flow_violations
     - at most 0 count
     - 0
     - 
     - 
     - clean-clone sign-off at 5119596
     - routed logic
   * - flow_setup_slow
     - at least 0 ns
     - 0.0186
     - 
     - 
     - clean-clone sign-off at 5119596
     - routed logic
   * - flow_hold_slow
     - at least 0 ns
     - 0.05486
     - 
     - 
     - clean-clone sign-off at 5119596
     - routed logic
   * - flow_setup_fast
     - at least 0 ns
     - 0.2421
     - 
     - 
     - clean-clone sign-off at 5119596
     - routed logic
   * - flow_hold_fast
     - at least 0 ns
     - 0.01889
     - 
     - 
     - clean-clone sign-off at 5119596
     - routed logic
   * - period_jitter_ripple (stretch)
     - at most 15 ps
     - 3.002
     - 3.242
     - 4.853
     - clean-clone sign-off at 5119596
     - schematic
   * - reference_spur (stretch)
     - at most -35 dBc
     - -86.03
     - -94.7
     - -75.53
     - clean-clone sign-off at 5119596
     - schematic
   * - range_low_wires2x (stretch), wire_scale 2.0
     - at most 2 GHz
     - 1.27
     - 1.172
     - 1.443
     - clean-clone sign-off at 5119596
     - schematic
   * - range_high_wires2x (stretch), wire_scale 2.0
     - at least 4 GHz
     - 5.013
     - 4.316
     - 5.954
     - clean-clone sign-off at 5119596
     - schematic
   * - band_overlap_wires2x (stretch), wire_scale 2.0
     - at least 10 %
     - 35.01
     - 33.23
     - 37.25
     - clean-clone sign-off at 5119596
     - schematic
   * - lock_corners_wires2x (stretch), wire_scale 2.0
     - at least 1 0/1
     - 1
     - 1
     - 1
     - clean-clone sign-off at 5119596
     - schematic
   * - static_phase_error_wires2x (stretch), wire_scale 2.0
     - at most 20 ps
     - 0.8546
     - 1.254
     - 0.5263
     - clean-clone sign-off at 5119596
     - schematic
   * - static_phase_error_mismatch_wires2x (stretch), wire_scale 2.0
     - at most 20 ps
     - 12.85
     - 19.8
     - 17.41
     - clean-clone sign-off at 5119596
     - schematic
   * - power_wires2x (stretch), wire_scale 2.0
     - at most 13 mW
     - 1.782
     - 
     - 
     - clean-clone sign-off at 5119596
     - schematic
   * - duty_low_wires2x (stretch), wire_scale 2.0
     - at least 48 %
     - 48.87
     - 49.01
     - 48.99
     - clean-clone sign-off at 5119596
     - schematic
   * - duty_high_wires2x (stretch), wire_scale 2.0
     - at most 52 %
     - 50.78
     - 51.26
     - 50.7
     - clean-clone sign-off at 5119596
     - schematic
   * - gate_pulse_wires2x (stretch), wire_scale 2.0
     - at least 40 %
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - period_jitter_ripple_wires2x (stretch), wire_scale 2.0
     - at most 15 ps
     - 3.013
     - 3.252
     - 4.869
     - clean-clone sign-off at 5119596
     - schematic
   * - reference_spur_wires2x (stretch), wire_scale 2.0
     - at most -35 dBc
     - -90.17
     - -91.32
     - -76.71
     - clean-clone sign-off at 5119596
     - schematic
   * - range_low_passive_low, cap_scale 0.8, res_scale 0.8
     - at most 2 GHz
     - 
     - 1.557
     - 
     - clean-clone sign-off at 5119596
     - schematic
   * - range_high_passive_low, cap_scale 0.8, res_scale 0.8
     - at least 4 GHz
     - 
     - 5.158
     - 
     - clean-clone sign-off at 5119596
     - schematic
   * - band_overlap_passive_low, cap_scale 0.8, res_scale 0.8
     - at least 10 %
     - 
     - 37.46
     - 
     - clean-clone sign-off at 5119596
     - schematic
   * - range_low_passive_high, cap_scale 1.2, res_scale 1.2
     - at most 2 GHz
     - 
     - 
     - 0.9402
     - clean-clone sign-off at 5119596
     - schematic
   * - range_high_passive_high, cap_scale 1.2, res_scale 1.2
     - at least 4 GHz
     - 
     - 
     - 4.203
     - clean-clone sign-off at 5119596
     - schematic
   * - band_overlap_passive_high, cap_scale 1.2, res_scale 1.2
     - at least 10 %
     - 
     - 
     - 40.05
     - clean-clone sign-off at 5119596
     - schematic
   * - vi_offset_step
     - at most 0.1 %
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - vi_offset_dnl
     - at most 1 LSB
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - vi_supply
     - at most 0.1 %
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - vi_temperature
     - at most 3 %
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - vi_current_low
     - at least 0.9 x
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - vi_current_high
     - at most 1.1 x
     - no figure
     - no figure
     - no figure
     - 
     - schematic
   * - pfd_reset_pulse
     - 30 to 50 ps
     - 39.62
     - 53.53 (missed)
     - 31.02
     - clean-clone sign-off at 5119596
     - schematic
   * - filter_pole_zero_ratio
     - 11.4 to 12.6 x
     - 12
     - 12
     - 12
     - clean-clone sign-off at 5119596
     - schematic
   * - filter_leakage
     - at most 4 nA
     - 0.8351
     - 0.7248
     - 1.144
     - clean-clone sign-off at 5119596
     - schematic
   * - sample_delay_range
     - at least 83 ps
     - 139.9
     - 206.7
     - 94.56
     - clean-clone sign-off at 5119596
     - schematic
   * - sample_delay_step
     - at least 2.7 ps
     - 4.225
     - 6.477
     - 2.797
     - clean-clone sign-off at 5119596
     - schematic
   * - comparator_search_step
     - at most 0.05 %
     - 0.02886
     - 0.03009
     - 0.03255
     - clean-clone sign-off at 5119596
     - schematic
   * - case_low_start_jitter
     - at most 1.1 x
     - 1.013
     - 1.027
     - 1
     - clean-clone sign-off at 5119596
     - model
   * - case_low_start_step
     - at most 40 ps
     - 52.96 (missed)
     - 48.28 (missed)
     - 90.73 (missed)
     - clean-clone sign-off at 5119596
     - model
   * - case_detector_order
     - at most 0 pairs
     - 0
     - 0
     - 0
     - clean-clone sign-off at 5119596
     - model
   * - case_detector_order_ripple
     - at most 0 pairs
     - 0
     - 0
     - 0
     - clean-clone sign-off at 5119596
     - model
   * - case_detector_step
     - at least 1 x
     - 8.286
     - 2.923
     - 11.24
     - clean-clone sign-off at 5119596
     - model
   * - case_detector_step_ripple
     - at least 1 x
     - 6.426
     - 0.6896 (missed)
     - 6.576
     - clean-clone sign-off at 5119596
     - model
   * - case_rc_low_pm
     - at least 45 deg
     - 45.58
     - 45.98
     - 46.01
     - clean-clone sign-off at 5119596
     - model
   * - case_rc_low_bw_low
     - at least 5 MHz
     - 5.453
     - 5.557
     - 6.192
     - clean-clone sign-off at 5119596
     - model
   * - case_rc_low_bw_high
     - at most 12 MHz
     - 11.39
     - 11.76
     - 10.1
     - clean-clone sign-off at 5119596
     - model
   * - case_rc_high_pm
     - at least 45 deg
     - 50.45
     - 49.86
     - 50.66
     - clean-clone sign-off at 5119596
     - model
   * - case_rc_high_bw_low
     - at least 5 MHz
     - 5.457
     - 5.468
     - 5.108
     - clean-clone sign-off at 5119596
     - model
   * - case_rc_high_bw_high
     - at most 12 MHz
     - 8.148
     - 8.35
     - 8.007
     - clean-clone sign-off at 5119596
     - model
   * - case_r_low_c_high_pm
     - at least 45 deg
     - 51.56
     - 51.53
     - 51.92
     - clean-clone sign-off at 5119596
     - model
   * - case_r_low_c_high_bw_low
     - at least 5 MHz
     - 5.115
     - 5.211
     - 5.835
     - clean-clone sign-off at 5119596
     - model
   * - case_r_low_c_high_bw_high
     - at most 12 MHz
     - 10.74
     - 11.08
     - 9.505
     - clean-clone sign-off at 5119596
     - model
   * - case_r_high_c_low_pm
     - at least 45 deg
     - 54.96
     - 54.55
     - 54.86
     - clean-clone sign-off at 5119596
     - model
   * - case_r_high_c_low_bw_low
     - at least 5 MHz
     - 5.789
     - 5.8
     - 5.407
     - clean-clone sign-off at 5119596
     - model
   * - case_r_high_c_low_bw_high
     - at most 12 MHz
     - 8.645
     - 8.872
     - 8.512
     - clean-clone sign-off at 5119596
     - model
   * - case_warm_lock
     - at most 0 flag
     - 0
     - 
     - 
     - clean-clone sign-off at 5119596
     - model

.. spec-table end

What is not met
~~~~~~~~~~~~~~~

Every missed row below stands in ``signoff/pending`` with its best figure and
reason. The rows with three or more recorded attempts are jitter, nstep_settle,
calibration_step and pfd_reset_pulse. The others have fewer, so none of them
is claimed out of reach.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row or item
     - Best figure
     - Reason, with its record
   * - jitter (model)
     - 8.15 ps at tt, 7.80 at ss, 10.59 at ff, against 5
     - The noise on the ring's shared bias (V-to-I and bias block) sets 97 %
       of the power. Attempts 1 to 4 in
       ``doc/failures/noise-jitter-row.md``.
   * - nstep_settle (model)
     - 41.0 ps at ff, against 40 (met at tt and ss)
     - The offset path's pole with fast_settle raised and the ring's random
       phase. Attempts 1 to 4 in ``doc/failures/model-nstep-ring-noise.md``.
   * - calibration_step, case_low_start_step (model)
     - 43.4, 47.2 and 79.2 ps, and 53.0, 48.3 and 90.7 ps, against 40
     - The ring's random phase and its supply response with 10 mV of
       ripple. Attempts 1 to 4 in ``doc/failures/model-calibration-ripple.md``.
   * - case_detector_step_ripple (model)
     - 0.69 at ss, against 1 (met at tt and ff)
     - Ripple at 10 MHz passes the lag-16 difference
       (``doc/failures/model-detector-ripple-ff.md``).
   * - pfd_reset_pulse
     - 53.5 ps at ss, against 30 to 50
     - No gate delay of the kit spreads less than the 1.67 that the window
       allows. Attempts 1 to 3 in ``doc/failures/pfd-reset-pulse-spread.md``.
   * - vi_offset_step, vi_offset_dnl, vi_supply, vi_temperature,
       vi_current_low, vi_current_high
     - See ``signoff/pending``; the V-to-I bench also fails as a whole at
       every corner because one mismatch seed's sweeps fail
     - The weak-inversion mirrors of the band chain under mismatch, the
       supply tracking share, and the drift over temperature
       (``doc/failures/vi_converter-*.md``).
   * - Duty corrector at ss, 0.665 V and -40 C (crossing, no row)
     - 48.62 to 53.39 % over 20 seeds, seed 8 at 4 GHz in a limit cycle
       (run dd2x-ss-cold)
     - The skew stage's gain is three to five times that at the corners, so
       the loop is unstable there (failure note "Duty corrector at slow
       transistors, 0.665 V and -40 C").
   * - Bench and CI times
     - Model bench 25 to 36 CPU minutes a corner, flow bench 31 minutes and
       57 CPU minutes on two cores, the sign-off step of the last clean-clone
       CI 6794 s (at 5119596)
     - Against the plan's 10, 15 and 60 minutes. The duty and gate benches
       add about 13 and 10 to 22 CPU minutes a run alone (runs dd2-tt,
       gg5-ss, gg2-ss-w2, gg4-tt, gg5-tt, gz-ff and gz-ffw2).
   * - Not built
     - The V-to-I's DC path filter, and moving the V-to-I's keep resistors
       into the benches (design review E11)
     - ``signoff/pending``

The charge pump's block deck also still stalls at ss with R and C at 0.8
(``doc/failures/charge_pump-deck-rc08-stall.md``).

Start-up and calibration time
-----------------------------

After reset the controller trims the comparator, counts the band and offset
for every N, and runs its start-up search over the bound table, and then
reports lock. The model's start-up case runs this from reset on the committed
table with the reset registers, a 4096-cycle window and 16 passes (``pll_model
--startup rtl/pll_bounds.svh PARAMETERS``, run startup on the parameters of
the model bench runs mk-tt, mk-ss and mk-ff, model). The background search
times are those of the calibration cases of the same model runs, from the
grid's highest and lowest bandwidth code.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reset to lock, start-up search included (ms)
     - 43.1
     - 28.8
     - 82.7
   * - Code found at start-up: zeta, icp16, gain
     - 1, 92, 246
     - 1, 92, 246
     - 2, 94, 134
   * - Background search from the highest bandwidth code (ms)
     - 25.6
     - 19.3
     - 41.2
   * - Background search from the lowest bandwidth code (ms)
     - 99.9
     - 65.1
     - 181.6

A reading at 16 passes takes about 2.6 ms at 4 GHz, so the start-up search,
which reads one code in each 16 by 16 block and then 16 codes of the best
block, sets most of the start-up time. An N step needs no search, because it
loads the codes stored for the new N (its error 400 ns after the step is the
nstep_settle row).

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
   * - Band and offset found for 4 GHz; zeta, icp16 and gain from the bound table
     - 12, 220; 1, 84, 182
     - 14, 210; 1, 84, 182
     - 10, 229; 0, 84, 168
     - oscillator runs, bound table
   * - Oscillator gain on the loop deck (GHz/V)
     - 2.34
     - 1.75
     - 2.75
     - pump-off passes
   * - vctrl for 4 GHz on the loop deck (V)
     - 0.3520
     - 0.3342
     - 0.3700
     - pump-off passes
   * - Static phase error (ps)
     - 0.92
     - 1.09
     - 0.35
     - settling
   * - Spread of the last 25 errors about their mean (ps)
     - 0.09
     - 0.44
     - 0.24
     - settling
   * - Largest departure from the static error, ten cycles (ps)
     - 1.95
     - 1.52
     - 1.14
     - transistors
   * - Fed-back frequency against 4 GHz (%)
     - 0.0053
     - 0.0041
     - 0.0033
     - transistors
   * - Power at 4 GHz with the 20 fF tile load (mW)
     - 1.77
     - 1.55
     - 2.13
     - transistors
   * - Reference spur from vctrl's ripple over the ten judged cycles (dBc)
     - -86.0
     - -94.7
     - -75.5
     - transistors
   * - Phase step of 20 ps: peak (ps), cycles to half, vctrl move (mV, floor 0.3)
     - 19.94, 6, 1.20
     - 20.05, 7, 1.19
     - 19.89, 5, 1.12
     - phase step
   * - Phase step: model against transistors (%)
     - 6.80
     - 7.52
     - 1.63
     - phase step and model

The loop deck drives the 20 fF tile load from the output buffer, without the
duty corrector and the tile gate, which were built after these runs. At
4 GHz and tt the corrector draws 21.6 uW (duty bench, run dd2-tt) and an
open gate into 20 fF 69.8 uW (block deck, run gate-deck-tt), so the power
figures above lack about 0.1 mW.

These come from the loop bench runs lp-tt, lp-ss and lp-ff
(``PLLBENCH_JOBS=2 signoff sim signoff/pll.toml loop --corner C``, on the
committed circuits and bound table). The bench takes the weakest code of the
bound table's set for its band: the least pump current, then the least gain.
The same runs at wire_scale 2 locked at every corner, with static errors of
0.85, 1.25 and 0.53 ps, steps halved in 6, 8 and 5 cycles, 1.78 mW at tt and
spurs of -90.2, -91.3 and -76.7 dBc. The loop bench of lp-ss also timed the
model's run of its own settling case at 0.27 ms of CPU against 617 s for the
transistor settling run (``model_speedup`` 2.3 million); at tt and ff the
timing stopped because the model recorded one cycle fewer than it ran, which
is mended in the bench since. The plot below is the settling run of lp-tt.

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
       pump/cp-tt, cp-ss, cp-ff, cp-ss-cold, cp-ff-hot and
       cp-ff-rc12. At ss with R and C at 0.8 one transient (code 136, 0.515 V)
       stalled in the pump-off window in both attempts (runs cp-ss-rc08 and
       cp-ss-rc08b, the second with 21 ps edges), so the deck fails there;
       its other points give 4.47 % and 2.16 nA.
       Static phase error over 20 seeds of mismatch at the bound table's
       pump codes (32 at N = 8, 84 and 97 at N = 16) and three control
       voltages, with the PFD above (mismatch bench, runs mm4-tt,
       mm4-ss and mm4-ff): at most 12.86 ps at tt (seed 16, code 32, 0.55 V),
       17.76 ps at ss (seed 4, code 32, 0.515 V) and 18.24 ps at ff (seed 16,
       code 32, 0.585 V); with doubled wire loads 12.85, 19.80 and 17.41 ps.
       Leakage with the pump off at most 0.58, 1.11 and 1.52 nA over the
       seeds.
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
       through a 125 kOhm and 1.28 pF pole (1 MHz) that fast_settle shorts.
       A degenerated pair adds the gain code's share of vctrl - vref, at
       0.175 uS of degeneration a code. The output diodes set the ring's
       starving devices at 10/3 of their current. The plan's filter at the
       last copy of the DC path is not built.
     - Offset step 0.045 to 0.061 % over bands 15, 8 and 0 at the three
       corners. Under 20 seeds of mismatch the worst DNL is 1.17 LSB at tt,
       0.83 at ss and 5.67 at ff, and one seed's sweeps fail at tt and one
       at ff, so the bench fails there. The code-0 current spreads from 0.31
       to 2.23 of nominal at band 8 at tt, and at the low band one seed
       keeps under 1 % of it at tt and ff, where the largest offset step
       reaches 2.0 and 2.7 % of the ring frequency. The ring moves 0.043,
       0.048 and 0.156 % for 10 mV on vdd at 10 MHz (vctrl at vref) and
       3.19, 3.98 and 2.55 % at fixed codes from -40 to 125 C at tt, ss and
       ff. V-to-I bench runs vi-tt, vi-ss and vi-ff, schematic.
       The spread, the steps, the drift at tt and ss and the supply move at
       ff miss the project's rows and stand in ``signoff/pending``.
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
   * - ``duty_corrector``
     - Skew stage trimmed by a two-stage integrating amplifier that compares
       the averages of the output and its complement (see Tile clock).
     - See the duty rows under Tile clock.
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
   * - ``tile_gate``
     - Two falling-edge flops synchronise lock into the clk domain, a latch
       open while clk is low passes it on, and a NAND with clk drives the
       20 fF tile load through three inverters (40/60 fins last). 64 devices.
     - Whole first high pulse at every lock phase, corner and crossing.
       Opens 1.6 to 2.6 clk periods after lock. Duty 0.6 to 1.2 ps longer
       than its input at 4 GHz, edges 6.8 to 14.8 ps (see `Tile gate`_).

Range
-----

The ring bench measures both ends of all 16 bands with vctrl at vref and the
gain code at 128, with the real bias block, the output buffer on the 20 fF
tile load and gate loads for the divider, phase sampler and pump. Every figure
is from ``signoff sim signoff/pll.toml ring --corner C --at wire_scale=1.0``
with the crossing's ``--at`` settings (schematic, runs ring-tt,
ring-ss, ring-ff, ring-x-ss-rc08, ring-x-ff-rc12, ring-x-ss-cold and
ring-x-ff-hot). The corners carry their own passives (R and C at 1.2 at ss
and 0.8 at ff), and so do the supply and temperature crossings.
These figures are without mismatch. Under the specification's 15 mV mismatch
the ring's highest frequency falls below 4.0 GHz on some samples (failing with
fast transistors at 0.665 V, -40 C and R and C at 1.2), so the range is not
held under mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, R and C 0.8
     - ff, R and C 1.2
     - ss, 0.665 V, -40 C
     - ff, 0.665 V, 125 C
     - Limit
   * - Lowest frequency, band 0 at offset 0 (GHz)
     - 1.270
     - 1.173
     - 1.443
     - 1.557
     - 0.940
     - 1.148
     - 1.525
     - at most 2.0
   * - Highest frequency, band 15 at offset 255 (GHz)
     - 5.016
     - 4.320
     - 5.957
     - 5.158
     - 4.203
     - 4.226
     - 5.791
     - at least 4.0
   * - Least overlap of adjacent bands (%)
     - 35.0
     - 33.2
     - 37.2
     - 37.5
     - 40.1
     - 32.0
     - 34.3
     - at least 10
   * - Control window at band 8, offset 128 (GHz)
     - 2.15 to 3.13
     - 2.06 to 2.78
     - 2.34 to 3.65
     - 2.45 to 3.55
     - 1.60 to 2.47
     - 1.74 to 2.70
     - 2.76 to 3.64
     - none
   * - Oscillator gain over that window at gain 128 (GHz/V)
     - 2.45
     - 1.95
     - 3.00
     - 3.00
     - 2.01
     - 2.62
     - 2.41
     - none

The gain code now moves 0.175 uS of degeneration a step, a quarter of the
first design's, so the window at gain 128 is narrower than in earlier
releases; the range rows sit at vctrl = vref, where the gain code carries no
current.

The tuning curves below are the ring at offsets 0, 64, 128, 192 and 255 of
every band, with vctrl at vref and the gain code at 128 (``make
tuning-curves CORNER=tt``, schematic, run xings-tuning-tt). Each band is
straight within 0.17 % of the line between its ends (band 7 at offset 64),
and the band ends agree with run ring-tt within 0.03 %.

.. image:: tuning_tt.png

Corner crossings
----------------

The supply, temperature and passive ranges also allow slow transistors at
0.665 V and -40 C, fast transistors at 0.665 V and 125 C, and each corner's
transistors with the other corner's R and C. ``make crossings`` runs every
block's shortest bench at these four crossings, and `Corner crossing
results`_ gives every figure with its run (schematic). Every project row
that ran is met there. At ss and -40 C the ring bench first printed a band
overlap of -10.5 %, because two of its oscillator runs started from ngspice's
transient operating point. The bench now refuses such a run and runs it again
from a DC operating point, and the overlap there is 32.0 % (run
ringop-ss-cold). At that crossing the comparator bench first failed on a decision that
was still settling 1 ns after the clock, and now judges such a decision just
before the clock falls (0.026 %, run me-cmp-sscold). The unlock detector deck
first found no operating point, and runs at every crossing with 1 GOhm node
shunts (run folder me-xings). The charge pump deck still stalls at ss with R
and C at 0.8 (``doc/failures/charge_pump-deck-rc08-stall.md``). The loop, model, mismatch and V-to-I benches were not
run at the crossings.

.. _Corner crossing results: crossings.rst

Wire loads
----------

No analog block is drawn on ASAP7, so every local net carries a wire load of
0.15 fF times ``wire_scale`` to ground, and the ``*_wires2x`` rows rerun each
transistor row at ``wire_scale = 2``. A net inside a block is loaded by that
block. A net between blocks is loaded once, in the output port of the block
that drives it, or in the deck where a bench source or bench buffer drives it.
Supply and ground nets, and nets set by an ideal bench source directly or
through a resistor without ``res_scale`` (the code drivers), carry no load.

You can list the nets that break this rule with
``benches/dev/wire_loads.py NETLIST``. It reads a deck as the sign-off writes
it (``deck.sp`` in a run folder, with its includes) or a block's file alone,
and reports each net with no load or with more than one, by subcircuit and for
the deck's top level. ``make test`` runs its tests.

The check was run on every block, on the loop, ring, mismatch and V-to-I decks
from runs loop-tt, ring-tt, mm2-tt and vi-tt, and on the characterisation
decks. These nets were changed:

.. list-table::
   :header-rows: 1

   * - Deck or block
     - Net
     - Change
   * - Loop transistor deck and its pump-off passes
     - ``ref``
     - load added, driven by the bench's reference buffer
   * - Loop settling deck
     - ``ref``, ``fb``
     - loads added, driven by the bench's reference and fitted divider
   * - Loop operating-point deck
     - ``stub_divider``, ``stub_sampler0`` to ``stub_sampler2``
     - loads added on the gate-load outputs
   * - Characterisation decks (isf, oscillator)
     - ``vref``
     - load added on the bench's divider, which stands for the bias block
   * - Characterisation decks (pfd_edges, pump_dc)
     - ``ibias_cp``
     - load added on the bench's current source
   * - Characterisation deck filter_ac
     - ``vctrl``
     - load added, the pump carries it in the loop
   * - V-to-I converter
     - ``offset_gate``
     - second load removed, the hold amplifier's output port carries it
   * - V-to-I sweep deck
     - ``ibias_cp_low``, ``ibias_cp_middle``, ``ibias_cp_high``
     - second load removed, the bias block carries it

The DC decks that tie the three ring phases to one node (bias_op, vi_dc,
vi_pole, vi_step) still show three loads on that node, which is expected.

Only the V-to-I change reaches the ring bench. The schematic ring figures at
tt, run on the design before the change (wires-ring-base-tt) and after it
(wires-ring-tt), both with ``--at wire_scale=1.0``, are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Lowest frequency, tt (GHz)
     - 1.27031
     - 1.27031
   * - Highest frequency, tt (GHz)
     - 5.01586
     - 5.01586
   * - Least overlap, tt (%)
     - 35.0051
     - 35.0051
   * - Least overlap, R and C 0.8 (%)
     - 33.5273
     - 34.0282
   * - Least overlap, R and C 1.2 (%)
     - 36.4281
     - 36.4281

Note that the 0.5 point move at R and C 0.8 is not a load effect. Most band
ends moved by a few ppm, but band 2 and band 4 at offset 0 fell by 0.6 %
(1.8810 to 1.8696 GHz and 2.2683 to 2.2550 GHz), and band 11 at offset 255
with R and C 1.2 rose by 0.05 %. A 0.15 fF change on a node that holds a DC
level cannot move a frequency that far, so these band ends most likely depend on where the
operating point settles, at the solver's default tolerance.

Supply ripple
-------------

The ripple bench (``build/bin/pllbench ripple``) puts a 10 mV sine at 20 MHz
on vdd and measures the peak-to-peak period of the tile output. Its figures are
open-loop. The pump is off, and vctrl starts at its lock value on the
transistor loop filter, which then holds it, while the bias, V-to-I, ring,
restore buffer and output buffer run on transistors with the gate loads of the
divider and phase sampler. A closed loop on transistors cannot run for two
ripple periods within the bench's time. Because 20 MHz lies above the loop's 5
to 12 MHz bandwidth, the loop removes little of the ripple's effect. Its error
transfer there is a little above one, so you should expect the closed loop to
show these figures or somewhat more.

The bench finds the band and offset for 4.0 GHz (N = 16) and for 2.0 GHz
(N = 8) with vctrl at vref, as the loop bench does. Both runs take the damping
and gain codes of the bound table's weakest set for the 4 GHz band's speed
class, because the logic keeps that class at every N, and vctrl comes from the
oscillator gain measured at those codes. Each run lasts 60 ns (one whole
ripple period after the first 10 ns) with the trapezoidal method and a largest step of 1/200 of the ring
period. A period runs from one rising edge of the tile output (20 fF) to the
next, at crossings of a fixed vdd/2 interpolated between time points, over
every whole period after the first 10 ns. A threshold that followed the supply
would move an edge by under 0.01 ps, because the supply moves by under 0.4 mV
in one period. The bench writes each run's periods to ``periods_4g.csv`` and
``periods_2g.csv``.

Every figure below is from ``signoff sim signoff/pll.toml ripple --corner C``
(schematic, open loop, runs rp-tt, rp-ss and rp-ff), which runs
the corner at wire_scale 1 and 2. Those runs lasted 100 ns (two ripple
periods). The bench now stops at 60 ns, which takes about 40 % off each
transient. The worse of the two frequencies then came to 3.00 and 3.01 ps at
tt, 3.24 and 3.25 ps at ss and 4.83 and 4.86 ps at ff, each within 0.02 ps of
the 100 ns runs, in 453 to 675 CPU s a run alone (runs rp60-tt, rp60-ss and
rp60-ff). A pair of values gives wire_scale 1, then 2.
The stretch rows period_jitter_ripple and period_jitter_ripple_wires2x take
the worse of the two frequencies.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band and offset at 4 GHz, then at 2 GHz, wire_scale 1
     - 12, 220 and 5, 12
     - 14, 210 and 6, 16
     - 10, 229 and 3, 80
     - none
   * - Gain and damping codes from the bound table
     - 182, 1
     - 182, 1
     - 168, 0
     - none
   * - Period peak to peak at 4 GHz (ps)
     - 1.59, 1.60
     - 3.24, 3.25
     - 0.19, 0.20
     - none
   * - Period peak to peak at 2 GHz (ps)
     - 3.00, 3.01
     - 1.54, 1.54
     - 4.85, 4.87
     - none
   * - Worse of the two, ``period_pp_ps`` (ps)
     - 3.00, 3.01
     - 3.24, 3.25
     - 4.85, 4.87
     - at most 15 (stretch)
   * - Mean period at 4 GHz, then at 2 GHz, wire_scale 1 (ps)
     - 250.06, 500.07
     - 250.11, 500.10
     - 250.02, 500.03
     - none
   * - CPU time of the bench (s)
     - 643, 609
     - 645, 616
     - 871, 629
     - none

Both stretch rows are met at every corner and at both wire loads. The worst
figure is 4.87 ps, at ff and 2 GHz with wire_scale 2. The period follows the supply as a
20 MHz sine, but its sign depends on the band. At tt and ss, 4 GHz, the period
is shortest near the supply's peak, and at 2 GHz it is longest there. At ff and
4 GHz, the response nearly cancels and leaves 0.19 ps. The mean periods show
that the preset vctrl put each run within 0.05 % of its target.

Two hand runs check the bench itself. With the ripple set to zero, 20 ns of
the tt deck at 4 GHz (run ripple-dev-probe0) held the period within 0.003 ps,
which is the measurement's floor. The ss deck at 4 GHz rerun with 400 steps a
cycle (run ripple-dev-ss-step400) gave 3.23 ps against the bench's 3.24 ps.

Tile clock
----------

The duty corrector sits between the output buffer and the tile gate. It is a
continuous loop that trims the balance of the clock's two edges until its own
output spends half of each period high, and it keeps trimming while the PLL
runs. You need no code or calibration step for it.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - Supply, 0.70 V.
   * - ``in``
     - Clock from ``output_buffer``.
   * - ``out``
     - Corrected clock into the tile gate's ``clk``.

The clock passes a skew stage, two restoring inverters (node c) and an
inverter of four and six fins that drives the tile gate. The skew stage is an
inverter whose pull-down and pull-up are each in series with a starving
device, and both starving gates sit at vc. A rising vc speeds the falling edge
and slows the rising edge of the skew stage, which lengthens the high time at
out. The pull-up's starving device is four fins against one, which puts vc
between 0.31 and 0.47 V over the corners and seeds.

The loop compares the averages of out and of its complement c, each taken
through two sections of 20 kOhm and 25 fF. A sense amplifier of 32 one-fin
devices a side with 160 kOhm loads drives an integrating amplifier whose pair
and mirror are four devices each, degenerated by 40 kOhm, into 700 fF at vc.
Mismatch is the main design constraint. Every device carries its own 15 mV
threshold draw, and 2 % of duty is only 28 mV between the two averages, so
the input stage is split into many devices and its loads and tails are
resistors. Sensing at out rather than at the tile means that a gate held
closed does not wind the loop up. It also leaves the gate's own rise-fall
skew (about 1 ps) outside the loop, so 2.2 MOhm from the average of c to vss
sets the loop about 0.45 % below 50 % at out to centre the tile at 4 GHz.

The corrector has 90 devices. It draws 21.6 uW at 4 GHz and 18.6 uW at
2 GHz at tt (mean of the nominal runs of dd2-tt). This leaves out the tile gate and its
20 fF load.

Duty bench
~~~~~~~~~~

``pllbench duty`` runs the output buffer, the corrector and the tile gate
(en held high by a bench inverter) into 20 fF. The path is fed from a pulse
source with 40 ps edges through 1 kOhm and 10 fF, at 4 GHz and at 2 GHz, both
with a largest step of 5 ps. Runs without mismatch first settle each rate
for 32 ns from vc = 0.4 V of 0.7, once fed 45 % and once 55 %, so the loop is
tested in both directions. Each of 20 seeds then draws every device of the
three blocks from a normal of sigma vth_sigma (15 mV) and runs 20 ns at each
rate from the last loop state of the nominal run with the same input. Odd
seeds are fed 45 % and even seeds 55 %, so each seed is one path and each
input gets ten seeds a rate. Duty is high time over period at vdd/2 on the
tile node, averaged over the last 4 ns, and ``settle_change_max_pct`` is the
largest difference from the 4 ns before it, which shows how far the loop
still moved. Every run starts from a power-up with the loop's nodes set,
because some seeds left the gates without a DC operating point. A tile clock
with fewer whole periods in a span than its rate gives has dropped pulses,
and reads as stuck, 0 or 100 % by the side it spent more of the span on. Once
a path lies outside 40 to 60 %, the corrector does not correct and no later
seed can bring the extremes back inside the rows, so the bench stops there
and prints the extremes so far.

The bench's figures are from ``signoff sim signoff/pll.toml duty --corner C
--at wire_scale=1.0`` on the committed circuits (schematic). The first two
columns are the runs without mismatch (45 % and 55 % in), and the extremes
are over 20 seeds and both rates. CPU is the bench's own ``cpu_s``, with one
ngspice run at a time and the machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - 4 GHz, no mismatch (%)
     - 2 GHz, no mismatch (%)
     - duty_min_pct (limit 48)
     - duty_max_pct (limit 52)
     - settle_change_max_pct
     - CPU (min)
     - Run
   * - tt
     - 50.03, 49.88
     - 49.83, 49.73
     - 49.06
     - 50.79
     - 0.30
     - 12.8
     - dd2-tt
   * - ss
     - 50.29, 50.22
     - 49.99, 49.83
     - 48.99
     - 51.02
     - 0.55
     - 11.1
     - dd2-ss
   * - ff
     - 50.08, 49.82
     - 49.68, 49.55
     - 48.95
     - 50.66
     - 0.06
     - 14.8
     - dd2-ff

The loop is slowest at ss and 2 GHz. There, seed 9 at 2 GHz still moved
from 49.02 to 49.57 % between the last two spans (run dd2-ss), so the ss
extremes carry about 0.5 % of uncertainty. With doubled wire loads at tt the
bench gives 48.87 and 50.78 %, with a settling change of 0.38 %, in 13.2 CPU
minutes (run dd2w2-tt). At ss it gives 49.01 and 51.26 %, with 0.63 %, in
12.1 CPU minutes (run dd2w2-ss), and at ff 48.99 and 50.70 %, with 0.07 %, in
15.0 CPU minutes (run dd2w2-ff).

The earlier form of the bench ran both inputs side by side in one deck, so
every seed ran both, with the 2 GHz runs at a 10 ps step and the runs
without mismatch 48 ns long. It took 39, 31 and 43 CPU minutes at tt, ss and
ff and gave 48.96 and 50.93 % at tt, 48.76 and 51.15 % at ss and 48.90 and
50.67 % at ff (runs duty-tt, duty-ss and duty2-ff). The extremes above lie
up to 0.2 % further inside. They have half the samples, and the runs read
differently by a few tenths of a percent. Seed 1 at tt and 4 GHz, fed 45 %,
reads 50.69 % alone in its deck (run dd2-tt), 50.54 % beside the 55 % path at
the same 5 ps step (run dd-base-tt) and 50.76 % beside it at 2.5 ps (run
duty-finer). At 2 GHz a step of 8 ps read 0.2 to 0.3 % above 5 ps (failure
note "Duty bench stalls and step error at 2 GHz with one path a run"). A
shorter 4 GHz run started from the seed's shift at 2 GHz was tried and left
seed 8 moving by 1.1 % (failure note "Duty bench 4 GHz runs started from the
seed's 2 GHz shift"). The seeds' 20 ns is what the loop's ringing needs, so
the bench cannot be much shorter without a better damped corrector.

At the crossings the earlier form of the bench gave 48.95 and 50.89 % at ff,
0.665 V and 125 C (run dutyx-ff-hot), 48.84 and 51.19 % at ss with R and C at
0.8 (dutyx-ss-rc08) and 48.41 and 50.85 % at ff with R and C at 1.2
(dutyx-ff-rc12). At ss, 0.665 V and -40 C the bench gives 48.62 and 53.39 %,
so duty_high is missed there, with a settling change of 8.4 % in 13.9 CPU
minutes (run dd2x-ss-cold). Seed 8 at 4 GHz keeps a limit cycle between 31
and 65 % because the skew stage's gain at that crossing is three to five
times that at the corners (failure note "Duty corrector at slow transistors,
0.665 V and -40 C").

The planted fault (reversed averaging networks) was run through the
committed bench on a patched copy at tt (run dd2fault-tt). Its runs without
mismatch read 0 % from the 45 % input and 100 % from 55 % at both rates, so
the bench stopped there with duty_min_pct 0 and duty_max_pct 100, and both
rows failed, in 1.7 CPU minutes. The earlier form of the bench failed both
rows on it at every corner (runs dutyfault-tt, dutyfault2-ss and
dutyfault-ff). At ss the tile first dropped
pulses rather than stopping, which the bench then refused as a failed run,
and since reads such a clock as stuck.

You can rerun one run by hand from the ``deck.sp`` that the bench leaves in
its folder. The corrector alone without the gate was 0.05 % apart between
5 ps and 0.5 ps (development runs).

Tile gate
---------

The tile gate (``circuits/tile_gate.sp``) holds the tile clock low until
``pll_ctrl`` raises lock, and then passes clk from the duty corrector with
its first high pulse whole. lock comes from the 250 MHz reference domain and
is asynchronous to clk. Two flops clocked on the falling edge of clk carry it
into the clk domain. A latch that is open while clk is low passes the second
flop's output to a NAND with clk, and three inverters drive the 20 fF tile
load. The enable can change only just after a falling edge, so it is settled
a whole low phase before clk rises into the NAND, and the gate opens and
closes only in a low phase. lock stays high through an N step, so the gate
stays open while the ring moves to its new frequency.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 0.70 V supply and ground
   * - clk
     - in
     - ring clock from ``duty_corrector``, about 12 fins of gate load
   * - en
     - in
     - lock from ``pll_ctrl``, asynchronous to clk, active high
   * - out
     - out
     - tile clock into 20 fF, low while en is low

The first flop has its data tied high and is held clear while en is low, so
a falling en clears it at once. The second flop is cleared only
while en and clk are both low. Its slave is open then, so a falling en
reaches the latch in a low phase and never cuts a high pulse short. No bench
drives en low yet, so this closing path has not been simulated. After en
rises, the first tile edge follows 1.5 to 2.6 clk periods later, depending on
where in the period en rose.

Block deck
~~~~~~~~~~

``make bench-tile_gate CORNER=C`` runs ``benches/tile_gate.sp``. A clean
4 GHz clock through two bench inverters drives four gates, whose en rises a
quarter period apart, each into 20 fF. The deck prints the tile's highest
level before en, the shortest first high pulse of the four gates as a share
of the period, the longest delay from en to the first tile edge, and the duty,
duty shift, edges and supply power of one open gate. The duty shift is the
tile's high time less clk's. The passive crossings give the corners' own
figures, because the gate holds no resistor or capacitor that scales.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - First high (% of period)
     - Longest en to first edge (ns)
     - Duty shift (ps)
     - Rise, fall (ps)
     - Power (uW)
   * - gate-deck-tt
     - tt
     - 50.23
     - 0.601
     - 0.88
     - 9.6, 10.5
     - 69.8
   * - gate-deck-ss
     - ss
     - 50.34
     - 0.611
     - 1.20
     - 14.3, 14.8
     - 61.3
   * - gate-deck-ff
     - ff
     - 50.31
     - 0.657
     - 0.64
     - 6.8, 7.7
     - 81.5
   * - gate-deck-tt-wires2
     - tt, wire_scale 2
     - 50.33
     - 0.666
     - 0.90
     - 9.7, 10.6
     - 71.5
   * - xing-tile_gate-ss-cold
     - ss, 0.665 V, -40 C
     - 50.31
     - 0.606
     - 1.09
     - 11.0, 12.3
     - 59.5
   * - xing-tile_gate-ff-hot
     - ff, 0.665 V, 125 C
     - 50.08
     - 0.601
     - 0.68
     - 9.4, 10.1
     - 68.3

The tile stayed under 0.015 % of vdd before en in every run. In a hand check
at tt, one gate of the deck was given a threshold shift on every device,
drawn with sigma 15 mV (eight seeds of Python's ``random.gauss``, run
gate-dev-mm, not a committed bench). Its duty shift ranged from -0.54 to
1.42 ps.

Gate bench
~~~~~~~~~~

The gate bench (``build/bin/pllbench gate``) gives the ``gate_pulse`` row. It
runs the tile path on transistors: bias, V-to-I, ring, restore buffer, output
buffer and duty corrector, with nine tile gates on the same clk, each with
its own 20 fF. The loop is open, as in the ripple bench. The pump is off and
vctrl starts on the transistor loop filter at its lock value for N = 12,
which the filter then holds. The bench finds the band and offset for
3.0 GHz (N = 12) and for 3.5 GHz (N = 14) with vctrl at vref, with the gain
code of the bound table's weakest set for the 4 GHz band's speed class.

Every code bit, fast_settle and each gate's en are driven by bench
inverters from their own sources. The gates run from a bench supply that
rises from 0 to vdd with a time constant of 0.2 ns, with en held low,
because no operating point was found at ss with the gates powered. Every
gate opens at the same clk, and an open gate passes clk unchanged, so the N
step needs only one of them. The bench makes two runs:

#. The step run holds one tile gate, phase0, whose en rises at 30 ns. A
   bench load stands in for the clk inputs of the other eight gates held
   closed (their clock buffer and the clk side of their NAND, lumped into
   eight devices). At 32.5 ns the N = 14 codes load and fast_settle rises
   for 52 ns. The run ends at 96.5 ns. The duty corrector's integrator
   starts at 0.57 of vdd, near its settled value, and must move less than
   2 mV over the 5 ns before the first en.
#. The opening run holds all nine gates without the step. en rises from
   30 ns at four phases a quarter of the 3.0 GHz period apart (phase0 to
   phase3). Five edge gates are placed on the step run's clk, so that their
   en crosses vdd/2 2 ps before, 2 ps after and 8 ps after a falling clk
   edge, and 2 ps before and after the next rising one. The falling edge is
   where the first flop samples en, and the rising edge is where the latch
   closes. The run ends five N = 12 periods after the last en, rounded up to
   0.1 ns.

Both runs start from a DC operating point on KLU with 10 GOhm node shunts
and a charge tolerance of 1e-16, and a failed run is tried again with 1
GOhm shunts, then on the default solver at 10, 30 and 1 GOhm, and last at
half the largest step (2.86 ps, 100 steps of the 3.5 GHz period). The ring's
phase at 30 ns follows from the operating point, so the opening run starts
with the aids that the step run needed. If it needs others, its edge gates
are placed again on its own clk and it runs once more. The bench fails
unless each edge gate's en lands on the intended side of its clk edge in
the opening run.

The ring must run within 2 % of 3.0 GHz before the step and of 3.5 GHz over
the last 5 ns. Its mean period over the last 5 ns must also lie within
0.5 % of the 5 ns before. The figure ``min_pulse_pct`` is the
shortest high or low time of any tile, between vdd/2 crossings from its first
rise to the end, as a share of the N = 14 period (285.7 ps). A tile that
rises above 20 % of vdd before its en prints ``min_pulse_pct = 0``, so the
row fails. The figure takes the shortest time of both runs. ``gates.csv``
in the run folder gives, for each run and gate, the en phase, the en offset
from its clk edge, the opening, and the first high and shortest times.

The table gives the gate bench runs that reached their end. The first five
were made with earlier versions of the bench, as their notes and the text
below say. Shares of the new period use
285.7 ps, and the first high time is a share of the N = 12 period
(333.3 ps). The worst phase is where en crossed vdd/2 in the clk period,
counted from a rising edge, at the gate whose first high time was shortest.

.. list-table::
   :header-rows: 1

   * - Run
     - Setting
     - min_pulse_pct
     - Shortest high, low (%)
     - First high (%)
     - Worst phase (%)
     - Periods to open
     - CPU (s)
   * - gate-tt2
     - tt, no corrector (1)
     - 49.51
     - 49.51, 49.79
     - not printed
     - not printed
     - 1.58 to 2.56
     - 1437
   * - gate-tt, tt_wire_scale_2.0
     - tt, wire_scale 2 (2)
     - 43.45
     - 50.32, 43.45
     - 54.36
     - 85.5
     - 1.55 to 2.53
     - 2035
   * - gate-ss
     - ss
     - 48.45
     - 51.74, 48.45
     - 50.79
     - 46.8
     - 1.60 to 2.59
     - 1292
   * - gate3-tt
     - tt
     - 48.51
     - 50.59, 48.51
     - 50.49
     - 43.0
     - up to 2.56
     - 2443
   * - gate2-ff
     - ff
     - 49.54
     - 51.33, 49.54
     - 50.40
     - 23.3
     - up to 2.55
     - 2206
   * - gg5-tt, tt_wire_scale_1.0
     - tt (3)
     - 49.37
     - 49.82, 49.37
     - 50.25
     - 66.4
     - 1.58 to 2.57
     - 1082
   * - gg5-ss, ss_wire_scale_1.0
     - ss (3)
     - 49.58
     - 50.52, 49.58
     - 50.23
     - 46.7
     - 1.61 to 2.59
     - 705
   * - gg2-ss-w2, ss_wire_scale_2.0
     - ss, wire_scale 2 (3)
     - 49.56
     - 50.54, 49.56
     - 50.34
     - 44.0
     - 1.61 to 2.60
     - 626
   * - gg4-tt, tt_wire_scale_2.0
     - tt, wire_scale 2 (3)
     - 49.31
     - 49.81, 49.31
     - 50.23
     - 64.5
     - 1.58 to 2.57
     - 689
   * - gz-ff
     - ff (3)
     - 50.19
     - 50.57, 50.19
     - 50.12
     - 79.3
     - 1.56 to 2.54
     - 1267
   * - gz-ffw2, ff_wire_scale_2.0
     - ff, wire_scale 2 (3)
     - 50.18
     - 50.58, 50.18
     - 50.09
     - 78.1
     - 1.56 to 2.55
     - 1329

(1) The output buffer drove the gates directly, before the duty corrector
was merged, and the gates ran from vdd. Lock rose from 3 ns and N stepped
at 5.5 ns.

(2) The duty corrector was in the path, but its averaging nodes started at
the rails. Its integrator then moved clk to 55 % duty in the first 5 ns, and
the N step at 5.5 ns came before it had recovered, so the first low times
at 3.5 GHz were 124 ps. Once the corrector had settled, the tile ran at 147.7
ps high and 138.0 ps low (51.7 %). The figure is therefore lower than the
current bench would give.

(3) The bench with the step run and the opening run. gg2-ss-w2 walked the
bands for the 4 GHz bound class with an offset search as well, four more
oscillator runs than the bench now makes.

Before its en the tile stayed under 0.004 % of vdd in the first two runs.
At ss it reached 5.0 % of vdd, while the gates' supply rose. A gate whose
en crossed just before the falling clk edge opened one period earlier than
one whose en crossed just after it, as the synchroniser should, and every
first high pulse was whole. The shortest times of every run came right after
the N step.

The earlier nine-gate bench (runs gate3-tt, gate-ss and gate2-ff) took 40.7,
21.5 and 36.8 CPU minutes, most of it in its 96.5 ns run of nine gates, and
at ss with doubled wires it found no operating point
(``doc/failures/gate-bench-ss-wires2x-operating-point.md``).

The bench with the step run and the opening run reached its end at tt (run
gg5-tt), ss (run gg5-ss), ss with doubled wires (run gg2-ss-w2), tt with
doubled wires (run gg4-tt), ff (run gz-ff) and ff with doubled wires (run
gz-ffw2). Three of these took 626 to 705 CPU s, of which
the oscillator runs of the band and offset searches took about 170 s, the
step run 259 to 310 s and the opening run 195 to 248 s. A failed attempt
that stops in the operating point costs 3 to 30 s. At ss KLU found no
operating point, so both runs ran on the default solver. At tt the step run
ran on KLU at 1 GOhm (347 s), but the opening run found its operating point
only on the default solver at 30 GOhm. Its first run there (283 s) gave
clk edges of its own, so it ran again with the edge gates placed on them
(248 s), and the whole run took 1082 CPU s. In every run the corrector had
moved less than 0.5 mV over the 5 ns before the first en, and each edge
gate's en crossed within 0.35 ps of its place. The ring's mean period over
the last 5 ns moved less than 0.004 % from the 5 ns before. The shortest
time was always a low time of the step run, at 48.9 ns at tt, 84.4 ns at
ss, 93.6 ns at ss with doubled wires and 39.2 ns at tt with doubled wires.
The en 2 ps before and 2 ps after the falling edge opened their gates at
the same edge, and the en 8 ps after it one period later, because the first
flop samples through two clock inverters.

At ff the step run and the opening run stall on the pump's code bits with
either solver at the full step, and reach their end only with the last
attempt, at half the step on the default solver
(``doc/failures/gate-bench-ff-code-bit-stall.md``). Each took 516 to 560 CPU s
there, and the whole run 1267 CPU s at ff (run gz-ff) and 1329 CPU s with
doubled wires (run gz-ffw2). The gate bench was not
run at the crossings. The crossings were run on the block deck only
(``doc/crossings.rst``).

Logic flow
----------

``pll_ctrl`` goes through the kit's stock OpenROAD flow on the asap7
platform by one script (``flow/run.sh``, ``make flow``), with the
configuration in ``flow/config.mk`` and the constraints in
``flow/pll_ctrl.sdc``. The flow repairs timing at the slow and fast corners
(``CORNERS = slow fast``), and the script then times the routed database with
the flow's extracted parasitics at each corner alone, with the cell and net
delays derated by 5 % either way. clk_ref is the 250 MHz reference. fb_clk is
constrained at 800 MHz, because the ring reaches 5.957 GHz at ff (ring bench),
which N = 8 divides to 745 MHz. Every crossing between the two clocks passes
a two-flop synchroniser, and the handshake data is held from its toggle until
the destination has seen it, so each crossing is bounded to one fb period and
has no hold check. slip_fb, which the unlock detector launches on fb edges,
passes a synchroniser of its own into the reference domain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Route violations
     - 0
     - 0
   * - Setup, hold slack at the slow corner (ns)
     - 0.019, 0.055
     - at least 0
   * - Setup, hold slack at the fast corner (ns)
     - 0.242, 0.019
     - at least 0
   * - Instances without fillers and tap cells, flip-flops
     - 22,892, 1,884
     -
   * - Cell area in the core (um2), utilisation
     - 2,682 in 7,177, 37 %
     -
   * - Wall time, CPU time on two cores (min)
     - 31, 57
     -

Every figure is from run ff-e1 (``FLOW_CORES=2 flow/run.sh``, routed layout of
``pll_ctrl``). Synthesis maps with ABC's area script and skips Yosys's generic
ABC pass, and the placement is spread evenly over a core of 35 % utilisation,
so the detailed router has less to repair after its first passes. The worst
setup path at the slow corner runs from loss_of_ref (fb_clk) to the output
reg_rdata[2], inside the 1250 ps bound of the crossing. The detailed router
takes 47 of the 57 CPU minutes, and its first two passes alone take 33, so the
bench is still over the plan's 15 minutes (``flow_bench_time`` in
``signoff/pending``). The flow also placed 1,888 tie cells, about one for each
flip-flop, which the script has not looked into.

Loop model
----------

The model bench characterises the blocks at the corner (``benches/characterise/``)
and evaluates the linearised loop over every code inside the search bounds at
N = 8 to 16, and the event-driven model around the Verilated ``pll_ctrl``.
Random jitter is an estimate from ``.noise`` densities and the ring's impulse
sensitivity function. The linearised loop takes the pump's charge at the
reference edges, as the event-driven model delivers it (for an ideal b = 9
loop at 8 MHz a zero-order hold would give 47.4 deg and the edges 52.7 deg).

The oscillator gain is the ring's tuning slope times the V-to-I's
transconductance times the ring's copy of the control current, which the
characterisation takes at every band: the copy falls from 2.0 times its
middle-band value at band 0 to 0.44 times at band 15, so Kvco at a fixed gain
code is 1.15 to 1.54 times higher at 2 GHz than at 4 GHz
(``doc/failures/model-kvco-against-deck.md``). At the loop bench's codes the
model's Kvco is 0.93 to 1.00 times the transistor deck's.

The pump code follows N as icp16 · PUMP_SCALE(N) / 128, where the scale holds
Icp·Kvco/N at its N = 16 value (``rtl/README.md``): 48, 64, 81 and 100 at
N = 8, 10, 12 and 14. The bound table in ``rtl/pll_bounds.svh`` and the scale
are generated by ``make bounds`` from the characterisations of the model bench
runs mk-tt, mk-ss and mk-ff, each crossed with R and C at 0.8, 1 and 1.2 of
nominal, and of the run mk-ss-rc08 at ss with R and C at 0.8. Every non-empty
set holds icp16 84 to 97 (84 to 97 uA at tt, 71 to 82 uA at ss and 103 to
119 uA at ff at N = 16, 32 to 36 uA at tt at N = 8), with gain codes 61 to 255
(1.3 to 3.4 GHz/V over the corners). The set of damping code 0 is empty for
the slowest class, which holds tt and ss. The guard band is 0.5 deg and 2 % of
fc, the least allowed; the ss characterisation run again at reltol 3e-4 (run
mk-ss-reltol3) moved the phase margin by at most 0.153 deg and fc by 0.91 %
over the bound codes. The search's first step is 6 icp16 codes and 13 gain
codes, each about 6 % of fc. The figures below are ``build/bin/pll_model`` on that table and each
corner's parameters (model, seed 1), as the model bench computes them after
its characterisation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Least phase margin inside the bounds, N = 8 to 16 (deg)
     - 52.54
     - 49.86
     - 46.01
     - at least 45
   * - Bandwidth over the same codes (MHz)
     - 6.72 to 10.07
     - 5.47 to 8.35
     - 6.19 to 10.10
     - 5 to 12
   * - Integrated jitter at 4 GHz, estimate (ps rms)
     - 8.15
     - 7.80
     - 10.59
     - at most 5
   * - N step 12 to 14: error at 400 ns (ps), shortest pulse (%)
     - 37.0, 48.7
     - 32.1, 49.5
     - 41.0, 48.9
     - 40, 40
   * - Calibration: jitter ratio, largest step error (ps)
     - 0.995, 43.4
     - 0.997, 47.2
     - 0.995, 79.2
     - 1.10, 40
   * - Search from the lowest-bandwidth code: jitter ratio, step error (ps)
     - 1.013, 53.0
     - 1.027, 48.3
     - 1.000, 90.7
     - 1.10, 40
   * - Detector: discordant pairs without and with ripple
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
   * - Detector: one search step over the reading spread, without and with ripple
     - 8.28, 6.43
     - 2.92, 0.69
     - 11.2, 6.58
     - above 1
   * - Detector: one reading's sigma (% of its mean)
     - 0.33
     - 0.64
     - 0.27
     -
   * - Passive crossings, worst: phase margin (deg), bandwidth (MHz)
     - 45.58, 5.11 to 11.39
     - 45.98, 5.21 to 11.76
     - 46.01, 5.11 to 10.10
     - 45, 5 to 12

The jitter, the calibration step, the N step at ff and the low-start step
errors are set by the ring's random phase, which the noise on its shared bias
dominates (see Phase noise), and at ss the detector's ripple case by the
wander that ripple at 10 MHz leaves in the lag-16 difference. Each is listed
in ``signoff/pending`` with its best figure. The figures come from
``build/bin/pll_model rtl/pll_bounds.svh`` on the parameters of runs mk-tt,
mk-ss and mk-ff (model).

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

The pump's noise is characterised at 11 codes and interpolated, and the
reference path (reference buffer, PFD and fb edges) is characterised as timing
noise at the PFD. Every fitted density is raised where needed to lie on or
above the simulated density from 100 kHz to 125 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Band and frequency of the noise runs (GHz)
     - 12, 3.83
     - 14, 3.87
   * - Ring frequency against vbn and vbp (GHz/V)
     - 28.0, -22.9
     - 20.4, -15.1
   * - Bias frequency noise, white, as S_f / f0² (1e-15 per Hz)
     - 7.9
     - 5.3
   * - Bias flicker corner (kHz)
     - 245
     - 208
   * - Stage node noise, white (pA²/Hz), ISF rms, ISF mean
     - 158, 1.36, 0.74
     - 156, 1.45, 0.80
   * - Free-running ring at 1 MHz from 4 GHz: total, bias, stage nodes (dBc/Hz)
     - -71.0, -71.0, -88.3
     - -72.8, -72.9, -87.3
   * - Integrated jitter at 4 GHz, 100 kHz to 125 MHz, worst code in the bounds (ps rms)
     - 8.15
     - 7.80
   * - Its parts: shared bias, stage devices, pump, loop resistor, reference path (ps)
     - 8.03, 1.19, 0.50, 0.28, 0.35
     - 7.60, 1.54, 0.60, 0.31, 0.42

The figures come from the characterisations of the model bench runs
mk-tt and mk-ss (schematic) and from ``build/bin/pll_model``
and ``build/bin/pll_noise`` on their parameters and the committed bound table.
The worst code is zeta 3, icp16 84, gain 121 at both corners (fc 7.22 and 5.53
MHz); at ff it is zeta 3, icp16 84, gain 83, with 10.59 ps, of which the
shared bias gives 10.52.

The bias gives nearly all of the ring's noise; on their own, the stages'
devices would give about 1.1 to 1.4 ps. The V-to-I's filter at the last copy
of its DC current path, which the plan asks for, is not built
(``doc/failures/vi_converter-dc-path-last-copy.md``), and the jitter row stays
missed (``doc/failures/noise-jitter-row.md``).

The plot shows each source at tt at the worst code of the bounds. You can
draw it again from other parameters with ``PARAMETERS=FILE make
phase-noise-plot PLOT_CODE="ZETA ICP16 GAIN"``.

.. image:: phase_noise_tt.png

Doubled wire loads
------------------

No analog block is drawn on ASAP7, so the layout step of this IP reruns every
transistor row with its wire loads doubled. Every local net carries 0.15 fF
times ``wire_scale``, and each stretch row ``ROW_wires2x`` runs the same bench
at ``wire_scale`` 2 (0.3 fF a net). The table gives each such row at every
corner it is judged at, with the figure and its margin to the specification's
limit at both wire loads. A margin is in the row's unit and is positive where
the limit is met. The move is the change of the margin as a share of the
margin at the normal wire load, so a negative share is margin lost to the
wires.

A move no larger than the run's own noise is marked "below noise". The noise of
each figure is taken from the run where it can be, and never below one unit in
the sixth significant digit, which is as far as the sign-off prints a figure.

.. list-table::
   :header-rows: 1

   * - Rule
     - Figures
     - Noise
   * - cycle spread
     - ring bench frequencies and band overlap
     - The largest distance of one cycle's frequency from the mean over the
       oscillator run that gave the figure, the larger of the two wire loads.
       The overlap carries its four band ends' spreads to first order.
   * - settling spread
     - loop static phase error
     - The settling run's ``settle_spread_ps``, the largest distance of one
       cycle's phase error from the mean over the lock window, because the
       figure is the mean of a wander that has not died out.
   * - search tolerance
     - mismatch static phase error
     - Where the charge-zero search of each seed stops: 0.25 ps, or below
       pump code 64 the charge that 0.25 ps holds at code 64 (0.5 ps at the
       worst code, 32), read from each run's log.
   * - exact
     - lock (0/1)
     - None, so every change counts.
   * - printed
     - every other figure
     - One unit in the sixth significant digit.

You can regenerate the table from a sign-off run with ``make wire-margins
RUN=build/signoff/pll RUN_NAME="..."``, which names the run in the text. It
reads the run's ``spec/values.csv``, its ``report.json`` for the reason a row
was not run, and the benches' own logs and waveforms for the noise.

.. wire-margins begin

Generated by ``doc/tools/wire_margins.py`` from the clean-clone sign-off at bf3c6e6 (schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Wires 1x
     - Wires 2x
     - Margin 1x
     - Margin 2x
     - Move, share of margin 1x
     - Noise (rule)
   * - range_low (GHz)
     - tt
     - at most 2
     - 1.27031
     - 1.26952
     - 0.72969
     - 0.73048
     - +0.11 %
     - 1e-05 (printed)
   * - range_low (GHz)
     - ss
     - at most 2
     - 1.17256
     - 1.17158
     - 0.82744
     - 0.82842
     - +0.12 %
     - 1e-05 (printed)
   * - range_low (GHz)
     - ff
     - at most 2
     - 1.44338
     - 1.44267
     - 0.55662
     - 0.55733
     - +0.13 %
     - 1e-05 (printed)
   * - range_high (GHz)
     - tt
     - at least 4
     - 5.01586
     - 5.01267
     - 1.01586
     - 1.01267
     - -0.31 %
     - 0.00012 (cycle spread)
   * - range_high (GHz)
     - ss
     - at least 4
     - 4.31975
     - 4.31632
     - 0.31975
     - 0.31632
     - -1.1 %
     - 5.3e-05 (cycle spread)
   * - range_high (GHz)
     - ff
     - at least 4
     - 5.95667
     - 5.95378
     - 1.95667
     - 1.95378
     - -0.15 %
     - 4.5e-05 (cycle spread)
   * - band_overlap (%)
     - tt
     - at least 10
     - 35.0051
     - 35.0058
     - 25.0051
     - 25.0058
     - +0.0028 %, below noise
     - 0.0043 (cycle spread)
   * - band_overlap (%)
     - ss
     - at least 10
     - 33.231
     - 33.2304
     - 23.231
     - 23.2304
     - -0.0026 %, below noise
     - 0.0051 (cycle spread)
   * - band_overlap (%)
     - ff
     - at least 10
     - 37.2403
     - 37.2472
     - 27.2403
     - 27.2472
     - +0.025 %
     - 0.0058 (cycle spread)
   * - lock_corners (0/1)
     - tt
     - at least 1
     - 1
     - 1
     - 0
     - 0
     - none
     - 0 (exact)
   * - lock_corners (0/1)
     - ss
     - at least 1
     - 1
     - 1
     - 0
     - 0
     - none
     - 0 (exact)
   * - lock_corners (0/1)
     - ff
     - at least 1
     - 1
     - 1
     - 0
     - 0
     - none
     - 0 (exact)
   * - static_phase_error (ps)
     - tt
     - at most 20
     - 0.918465
     - 0.854618
     - 19.0815
     - 19.1454
     - +0.33 %, below noise
     - 0.088 (settling spread)
   * - static_phase_error (ps)
     - ss
     - at most 20
     - 1.08875
     - 1.25386
     - 18.9112
     - 18.7461
     - -0.87 %, below noise
     - 0.53 (settling spread)
   * - static_phase_error (ps)
     - ff
     - at most 20
     - 0.350763
     - 0.526289
     - 19.6492
     - 19.4737
     - -0.89 %, below noise
     - 0.24 (settling spread)
   * - static_phase_error_mismatch (ps)
     - tt
     - at most 20
     - 12.8607
     - 12.851
     - 7.1393
     - 7.149
     - +0.14 %, below noise
     - 0.5 (search tolerance)
   * - static_phase_error_mismatch (ps)
     - ss
     - at most 20
     - 17.7584
     - 19.8025
     - 2.2416
     - 0.1975
     - -91 %
     - 0.5 (search tolerance)
   * - static_phase_error_mismatch (ps)
     - ff
     - at most 20
     - 18.2395
     - 17.4141
     - 1.7605
     - 2.5859
     - +47 %
     - 0.5 (search tolerance)
   * - power (mW)
     - tt
     - at most 13
     - 1.77239
     - 1.78203
     - 11.2276
     - 11.218
     - -0.086 %
     - 1e-05 (printed)
   * - duty_low (%)
     - all
     - at least 48
     - not run
     - not run
     -
     -
     - there is no [[bench]] named duty yet
     -
   * - duty_high (%)
     - all
     - at most 52
     - not run
     - not run
     -
     -
     - there is no [[bench]] named duty yet
     -
   * - gate_pulse (%)
     - all
     - at least 40
     - not run
     - not run
     -
     -
     - there is no [[bench]] named gate yet
     -
   * - period_jitter_ripple (ps)
     - tt
     - at most 15
     - 3.00216
     - 3.01265
     - 11.9978
     - 11.9873
     - -0.087 %
     - 1e-05 (printed)
   * - period_jitter_ripple (ps)
     - ss
     - at most 15
     - 3.24206
     - 3.25239
     - 11.7579
     - 11.7476
     - -0.088 %
     - 1e-05 (printed)
   * - period_jitter_ripple (ps)
     - ff
     - at most 15
     - 4.8532
     - 4.86894
     - 10.1468
     - 10.1311
     - -0.16 %
     - 1e-05 (printed)
   * - reference_spur (dBc)
     - tt
     - at most -35
     - -86.0309
     - -90.1651
     - 51.0309
     - 55.1651
     - +8.1 %
     - 0.0001 (printed)
   * - reference_spur (dBc)
     - ss
     - at most -35
     - -94.6969
     - -91.3196
     - 59.6969
     - 56.3196
     - -5.7 %
     - 0.0001 (printed)
   * - reference_spur (dBc)
     - ff
     - at most -35
     - -75.5268
     - -76.7092
     - 40.5268
     - 41.7092
     - +2.9 %
     - 0.0001 (printed)

.. wire-margins end
