Corner crossing results
=======================

The three sign-off corners pair slow transistors with a hot die, a low supply
and high R and C, and fast transistors with a cold die, a high supply and low
R and C. The specification's ranges (0.665 to 0.735 V, -40 to 125 C, R and C
20 % either way) also allow the four crossings below, where the usual
pairing is broken. Every block's shortest bench is run at each of them. All
figures on this page come from the transistor schematics (no block is drawn),
with wire_scale at 1.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models
     - Supply
     - Temperature
     - R and C scale
   * - ss-cold
     - slow
     - 0.665 V
     - -40 C
     - 1.2
   * - ff-hot
     - fast
     - 0.665 V
     - 125 C
     - 0.8
   * - ss-rc08
     - slow
     - 0.665 V
     - 125 C
     - 0.8
   * - ff-rc12
     - fast
     - 0.735 V
     - -40 C
     - 1.2

Running the crossings
---------------------

Run ``make crossings`` after ``make all``. It makes every run in its own
folder ``xing-BENCH-CROSSING`` under ``build/crossings`` (or under
``CROSSINGS_OUT``), with a log and an exit status beside each folder, and
runs two of them at a time with one ngspice each. It lists every run at the
end and exits non-zero when any run failed. To repeat some runs, name them:
``benches/dev/crossings.sh OUTPUT 2 ring-ss-cold pfd-ff-hot``. The target is
not part of CI.

The sign-off benches run as ``signoff sim signoff/pll.toml BENCH --corner C``
with the crossing's ``--at`` settings:

* The ring and comparator benches get ``--at wire_scale=1.0``, so that the
  doubled-wire variant does not run. At ss-cold and ff-hot they also get the
  corner's own R and C scale, because the passive rows' own settings would
  otherwise add two more ring runs.
* The pfd, filter and sample delay decks get only the settings that each
  deck names, because the sign-off refuses an ``--at`` setting that a deck
  never uses. The pfd and its deck hold no resistor or capacitor, so the
  passive crossings do not apply to it. The sample delay deck names neither
  ``res_scale`` nor ``cap_scale``, although its circuit does, so its passive
  crossings run through ``benches/dev/run_deck.sh``.

The charge pump, unlock detector, dividers and phase sampler appear only in
the loop, mismatch and model benches, and the tile gate's own bench takes
about half an hour a run, so their own block decks run through
``benches/dev/run_deck.sh`` with the crossing's settings. The divide-by-2
runs at a 4 GHz input, and the counter at a 4 GHz ring with sel stepping from
3 to 4 (M from 7 to 8). The phase sampler deck's default clock falls on an
edge of p0, so it runs at the middle of each of the six phase states
(``tclk_ps`` of 21, 63, 104, 146, 188 and 229). The tile gate deck holds no
resistor or capacitor that scales, so its passive crossings give the
corners' own figures.

The loop, model, mismatch and V-to-I benches were not run at the crossings.
Each takes 12 to 43 CPU minutes a run, and the model bench's passive cases
already cover R and C at 0.8 and 1.2 on the model.

The figures below are from one ``make crossings`` run and its reruns of
single benches (run folders ``xing-*``), except the ring at ss-cold (run
folder ringop-ss-cold). The limits are those of the range
rows in the specification and of the project's own rows for the comparator,
filter, sample delay and PFD. A figure without a limit has no row, and the
datasheet gives the same deck's figures at the corners.

ss-cold: slow, 0.665 V, -40 C
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 14 18

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - ring
     - Lowest frequency, band 0 at offset 0
     - 1.148 GHz
     - at most 2.0
     - met
   * - ring
     - Highest frequency, band 15 at offset 255
     - 4.226 GHz
     - at least 4.0
     - met
   * - ring
     - Least overlap of adjacent bands
     - 32.01 %
     - at least 10
     - met, see below
   * - ring
     - Control window at band 8, offset 128, and its gain
     - 1.74 to 2.70 GHz, 2.62 GHz/V
     - none
     -
   * - comparator
     - Ring move of one search step at the worst trimmed offset
     - 0.026 %
     - at most 0.05 %
     - met, see below
   * - filter
     - Pole-to-zero ratio over the four damping codes
     - 11.998 to 12.011
     - 11.4 to 12.6
     - met
   * - filter
     - Largest leakage into vctrl
     - 0.58 nA
     - at most 4
     - met
   * - sample_delay
     - Range, least step
     - 191.7 ps, 5.90 ps
     - at least 83, 2.7
     - met
   * - pfd
     - Reset pulse
     - 43.97 ps
     - 30 to 50
     - met
   * - charge_pump
     - Worst up/down match, leakage off, current fall at the window's ends
     - 0.36 %, 0.24 nA, 8.1 %
     - none
     -
   * - unlock_detector
     - Slips in lock within 100 ps, slip on each missing edge
     - none, one each
     - none
     - see below
   * - div2_tspc
     - Division ratio at 4 GHz in, output edges
     - 2.000, 6.2 ps
     - none
     -
   * - div_counter
     - Ratio before and after the sel step, shortest and longest cycle in clocks, clock to fb
     - 7 then 8, 7.00 to 8.00, clock to fb 27.6 ps
     - none
     -
   * - phase_sampler
     - State at the middle of all six phase states, slowest clock to output
     - all right, 33.5 ps
     - none
     -
   * - tile_gate
     - Shortest first high time at four lock phases (share of the period), duty shift, output edges (4 GHz clean clock)
     - 50.31 %, 1.09 ps, 11.0 and 12.3 ps
     - none
     -

Run folders: ringop-ss-cold (ring), xing-comparator-ss-cold, xing-filter-ss-cold,
xing-sample_delay-ss-cold, xing-pfd-ss-cold, xing-charge_pump-ss-cold,
xing-unlock_detector-ss-cold, xing-div2_tspc-ss-cold,
xing-div_counter-ss-cold, xing-phase_sampler-ss-cold-t21 to -t229 and
xing-tile_gate-ss-cold.

The ring figures come from run ringop-ss-cold, made with a ring bench that
refuses an oscillator run that starts from ngspice's transient operating
point. In the first run at this crossing (xing-ring-ss-cold), two
oscillator runs (band 5 and band 8, both at offset 255) found no DC operating
point and started from that fallback, which leaves the V-to-I's slow nodes
(the 40 kHz band reference filter among them) away from their DC values. They
read 1.901 and 2.435 GHz, and the bench printed a least overlap of -10.53 %.
The bench now runs such a run again with node sets from the nearest
converged codes. Both runs converged at the first retry and read 1.996 and
2.551 GHz, against 1.996 and 2.552 GHz in the hand runs with node sets
(folder xings-opcheck). The
least overlap is 32.01 % (bands 3 and 4), and the other ring figures did not
change. The ring runs at the other three crossings were not repeated with
this bench, and those at ss-rc08 and ff-hot also hold runs that started from
the transient operating point.

In the first run at this crossing the comparator bench stopped at seed 2
while it measured the residual offset at the searched trim code. At 0.59 mV
from the trip point the latch had resolved 1 ns after the clock, but vc_high
had not yet followed it, and the bench refuses such a decision rather than
misread it. The set-reset latch holds vc_high from the end of the clock's
high phase until the logic's next reference edge, so the bench now runs a
decision that has not reached the output at 1 ns again to 2.2 ns, just before
the clock falls, and judges it there. In run me-cmp-sscold seven decisions
took the longer run, and the bench gives 0.026 % with offsets of 16.4 mV
sigma and a largest residual of 3.5 mV.

The unlock detector deck found no operating point in the first run: gmin
stepping, source stepping and the transient operating point all failed. With
the circuits as committed it failed in the same way at tt (run folder
me-ud-tt-old). The deck's node shunts are now 1 GOhm in place of 1 TOhm, about
0.7 nA a node, which the flops' 250 MHz nodes do not notice. The deck then runs
at every corner and crossing with no slip in lock and one slip on each missing
edge (me-ud-tt-new, me-ud-ss, me-ud-ff, and me-xings for the four crossings).

ff-hot: fast, 0.665 V, 125 C
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 14 18

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - ring
     - Lowest frequency, band 0 at offset 0
     - 1.525 GHz
     - at most 2.0
     - met
   * - ring
     - Highest frequency, band 15 at offset 255
     - 5.793 GHz
     - at least 4.0
     - met
   * - ring
     - Least overlap of adjacent bands
     - 34.3 %
     - at least 10
     - met
   * - ring
     - Control window at band 8, offset 128, and its gain
     - 2.76 to 3.64 GHz, 2.41 GHz/V
     - none
     -
   * - comparator
     - Ring move of one search step at the worst trimmed offset
     - 0.0387 %
     - at most 0.05
     - met
   * - comparator
     - Offset sigma, worst offset, worst residual over 20 seeds
     - 17.7 mV, 41.0 mV, 5.16 mV
     - none
     -
   * - filter
     - Pole-to-zero ratio over the four damping codes
     - 11.993 to 12.018
     - 11.4 to 12.6
     - met
   * - filter
     - Largest leakage into vctrl
     - 1.31 nA
     - at most 4
     - met
   * - sample_delay
     - Range, least step
     - 102.2 ps, 3.09 ps
     - at least 83, 2.7
     - met
   * - pfd
     - Reset pulse
     - 40.18 ps
     - 30 to 50
     - met
   * - charge_pump
     - Worst up/down match, leakage off, current fall at the window's ends
     - 0.78 %, 1.80 nA, 11.5 %
     - none
     -
   * - unlock_detector
     - Slips in lock within 100 ps, slip on each missing edge
     - none, one each
     - none
     -
   * - div2_tspc
     - Division ratio at 4 GHz in, output edges
     - 2.000, 6.6 ps
     - none
     -
   * - div_counter
     - Ratio before and after the sel step, shortest and longest cycle in clocks, clock to fb
     - 7 then 8, 7.00 to 8.00, clock to fb 24.5 ps
     - none
     -
   * - phase_sampler
     - State at the middle of all six phase states, slowest clock to output
     - all right, 29.1 ps
     - none
     -
   * - tile_gate
     - Shortest first high time at four lock phases (share of the period), duty shift, output edges (4 GHz clean clock)
     - 50.08 %, 0.68 ps, 9.4 and 10.1 ps
     - none
     -

Run folders: the ``xing-*-ff-hot`` folders of the same benches.

ss-rc08: slow, R and C at 0.8
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 14 18

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - ring
     - Lowest frequency, band 0 at offset 0
     - 1.557 GHz
     - at most 2.0
     - met
   * - ring
     - Highest frequency, band 15 at offset 255
     - 5.158 GHz
     - at least 4.0
     - met
   * - ring
     - Least overlap of adjacent bands
     - 37.5 %
     - at least 10
     - met
   * - ring
     - Control window at band 8, offset 128, and its gain
     - 2.46 to 3.55 GHz, 3.00 GHz/V
     - none
     -
   * - comparator
     - Ring move of one search step at the worst trimmed offset
     - 0.0362 %
     - at most 0.05
     - met
   * - comparator
     - Offset sigma, worst offset, worst residual over 20 seeds
     - 17.4 mV, 41.0 mV, 4.83 mV
     - none
     -
   * - filter
     - Pole-to-zero ratio over the four damping codes
     - 11.995 to 12.014
     - 11.4 to 12.6
     - met
   * - filter
     - Largest leakage into vctrl
     - 0.72 nA
     - at most 4
     - met
   * - sample_delay
     - Range, least step (run_deck.sh)
     - 117.6 ps, 3.59 ps
     - at least 83, 2.7
     - met
   * - pfd
     - Reset pulse
     - not run
     - 30 to 50
     - does not apply
   * - charge_pump
     - Worst up/down match, leakage off, current fall at the window's ends
     - none
     - none
     - failed to run, see below
   * - unlock_detector
     - Slips in lock within 100 ps, slip on each missing edge
     - none, one each
     - none
     -
   * - div2_tspc
     - Division ratio at 4 GHz in, output edges
     - 2.000, 8.5 ps
     - none
     -
   * - div_counter
     - Ratio before and after the sel step, shortest and longest cycle in clocks, clock to fb
     - 7 then 8, 7.00 to 8.00, clock to fb 29.1 ps
     - none
     -
   * - phase_sampler
     - State at the middle of all six phase states, slowest clock to output
     - all right, 38.5 ps
     - none
     -
   * - tile_gate
     - Shortest first high time at four lock phases (share of the period), duty shift, output edges (4 GHz clean clock)
     - 50.34 %, 1.20 ps, 14.3 and 14.8 ps
     - none
     -

Run folders: the ``xing-*-ss-rc08`` folders of the same benches.

The charge pump deck stalled at 6.98 ns (timestep too small at the vdn_p
source) in one transient, as it did in the datasheet's earlier runs at this
crossing, so it gives no figure here.

ff-rc12: fast, R and C at 1.2
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 14 18

   * - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - ring
     - Lowest frequency, band 0 at offset 0
     - 0.940 GHz
     - at most 2.0
     - met
   * - ring
     - Highest frequency, band 15 at offset 255
     - 4.203 GHz
     - at least 4.0
     - met
   * - ring
     - Least overlap of adjacent bands
     - 40.1 %
     - at least 10
     - met
   * - ring
     - Control window at band 8, offset 128, and its gain
     - 1.60 to 2.47 GHz, 2.01 GHz/V
     - none
     -
   * - comparator
     - Ring move of one search step at the worst trimmed offset
     - 0.0325 %
     - at most 0.05
     - met
   * - comparator
     - Offset sigma, worst offset, worst residual over 20 seeds
     - 16.6 mV, 38.7 mV, 4.34 mV
     - none
     -
   * - filter
     - Pole-to-zero ratio over the four damping codes
     - 11.996 to 12.014
     - 11.4 to 12.6
     - met
   * - filter
     - Largest leakage into vctrl
     - 1.14 nA
     - at most 4
     - met
   * - sample_delay
     - Range, least step (run_deck.sh)
     - 176.3 ps, 5.35 ps
     - at least 83, 2.7
     - met
   * - pfd
     - Reset pulse
     - not run
     - 30 to 50
     - does not apply
   * - charge_pump
     - Worst up/down match, leakage off, current fall at the window's ends
     - 0.50 %, 0.75 nA, 8.5 %
     - none
     -
   * - unlock_detector
     - Slips in lock within 100 ps, slip on each missing edge
     - none, one each
     - none
     -
   * - div2_tspc
     - Division ratio at 4 GHz in, output edges
     - 2.000, 4.8 ps
     - none
     -
   * - div_counter
     - Ratio before and after the sel step, shortest and longest cycle in clocks, clock to fb
     - 7 then 8, 7.00 to 8.00, clock to fb 22.5 ps
     - none
     -
   * - phase_sampler
     - State at the middle of all six phase states, slowest clock to output
     - all right, 23.9 ps
     - none
     -
   * - tile_gate
     - Shortest first high time at four lock phases (share of the period), duty shift, output edges (4 GHz clean clock)
     - 50.31 %, 0.64 ps, 6.8 and 7.7 ps
     - none
     -

Run folders: the ``xing-*-ff-rc12`` folders of the same benches.

Duty bench at the crossings
---------------------------

The duty corrector's shortest bench is the duty bench itself (20 seeds at 4
and 2 GHz), so it ran at the crossings through ``signoff sim signoff/pll.toml
duty --corner C --at ... --at wire_scale=1.0`` rather than through ``make
crossings``. The rows are duty_low (at least 48 %) and duty_high (at most
52 %).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least, greatest tile duty (%)
     - Run
   * - ss-cold
     - 48.62, 53.39 (missed)
     - dd2x-ss-cold
   * - ss-cold, earlier form of the bench
     - 38.04, 55.73 (missed, stopped at seed 8)
     - dutyx-ss-cold
   * - ff-hot
     - 48.95, 50.89
     - dutyx-ff-hot
   * - ss-rc08
     - 48.84, 51.19
     - dutyx-ss-rc08
   * - ff-rc12
     - 48.41, 50.85
     - dutyx-ff-rc12

The ff-hot, ss-rc08 and ff-rc12 runs and the first ss-cold run are from the
earlier form of the bench, which ran both inputs on every seed. At ss-cold
the corrector loop is unstable for seed 8 at 4 GHz. The tile duty keeps a
limit cycle of about 7.5 ns between 31 and 65 %, and the bench's 4 ns spans
read 45.0 and then 53.4 % (run dd2x-ss-cold). The skew stage's gain there is
three to five times that at the corners, so the loop's crossover moves up
against the poles of the averaging networks (failure note "Duty corrector at
slow transistors, 0.665 V and -40 C").
