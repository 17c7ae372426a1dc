Design review
=============

The plan was reviewed before any circuit existed, from the specification and
the plan alone, and each fault below was worked through with numbers. A second
reading of the plan added cases C1 to C6. The table keeps each finding, its
severity, the fix and the test or run that covers it. Where that test or run is
not built yet, the last column says so, and the item stands in
``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One (icp, gain) bound set per band, tried at all four damping codes.
       At tt a code giving 12.0 MHz and 49 deg at R = 3 kOhm gives 17.8 MHz
       and 29 deg at 6 kOhm, so no single set serves every damping code.
     - high
     - Bounds are held for each damping code and speed class, and a damping
       code is tried only inside its own bounds. A set may be empty.
     - Model rows phase_margin, bandwidth_low and bandwidth_high over every
       reachable code, and a logic bench case that the search never leaves
       its bounds. Not built yet (model and logic).
   * - R2
     - An N step that loads only band and offset scales fc by 1/N: a 12 MHz,
       49 deg code at N = 16 gives 21.4 MHz and 36 deg at N = 8.
     - high
     - icp follows N (icp = icp16 N/16), bounds are in icp16 units, and
       icp16, gain, zeta, band, offset and dly are stored for each N.
     - Model rows at N = 8 to 16 and the model's N-step case from 12 to 14.
       Not built yet (model).
   * - R3
     - fb counted in the reference domain reads the beat, so the band search
       cannot tell a 4.2 GHz band from a 3.8 GHz one.
     - high
     - The frequency counter runs on fb_clk over a window that the reference
       domain opens and closes, with a handshake.
     - Logic bench band search at each N. Not built yet (logic).
   * - R4
     - Loss of reference decided through a synchroniser on the stopped
       reference clock never clears pump_en, and vctrl leaves the window in
       about 35 ns.
     - high
     - A detector in the fb domain clears pump_en on a second fb edge with no
       reference edge between. The pump's tri-state is built
       (``charge_pump``, pump_en low turns both sides off).
     - Logic bench case with the reference stopped and restarted, and a
       loop-level model case. Not built yet (logic and model).
   * - R5
     - The offset that pairs a gain step cannot be found by frequency count:
       a 256-cycle count resolves 0.39 %, about 98 ps of phase at 5 MHz.
     - high
     - The clocked comparator ``vc_comparator`` tells the logic which side of
       vref vctrl sits, and the offset is stepped until it flips.
     - Comparator bench ``benches/vc_comparator.sp`` (built). Model row
       calibration_step and the logic bench case are not built yet.
   * - R6
     - A fixed sampling rule lands 1.9 to 4.1 sigma from the state boundary,
       where the reading is near zero for 19 % of alignments, and a delay
       found at one N is wrong at the others.
     - high
     - dly is stored for each N, chosen by a count target on either side of
       every boundary in reach, and re-centred before each search and after
       each accepted step.
     - Model cases with the boundary 0 and 2 ps from a delay step, with and
       without ripple, and a logic bench case with no code under the target.
       Not built yet (model and logic). The ``sample_delay`` block is built.
   * - R7
     - Leakage into vctrl of 1 % of the least Icp gives 40 ps of static phase
       error, twice the limit.
     - high
     - All leakage at vctrl (pump off, damping and preset switches) stays
       under 4 nA at 125 C.
     - The loop bench prints ``leak_vctrl_na`` at every corner, the largest
       over vctrl forced to 0.15 V, 0.35 V and vdd - 0.15 V with the pump off
       and every switch open (0.95 nA at tt, 1.26 nA at ff in the last
       sign-off run), and the static_phase_error rows.
   * - R8
     - Characterising every band and gain code by transient takes about 98
       minutes a corner on one thread.
     - high
     - The V-to-I current comes from DC operating points, ring frequency
       against current from about ten transients, and the loop bench
       characterises only the codes it runs.
     - The loop bench's own search (about 14 short oscillator runs) and its
       printed ``cpu_s``. The model bench's time is not built yet.
   * - R9
     - The bench budgets with the doubled-wire reruns and faults come to about
       57 minutes on 8 cores, and a 400 ns ripple run at 200 steps a cycle
       takes about 38 minutes.
     - medium
     - The ripple run starts in lock and lasts 200 ns, and the CI budget is
       60 minutes on 8 cores.
     - Every command bench prints ``cpu_s``, and ``.ci/run`` prints its wall
       time.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Start cold and warm to 125 C with codes stored at -40 C. A ring
       current that rises 1.7 times with temperature drives vctrl out of its
       window after about 25 C, and every stored N goes stale.
     - high
     - The bias is a Vgs-over-R reference whose current moves about 6 % from
       -40 to 125 C at tt (bias bench). The offset is re-centred continuously
       in lock, and every stored N is corrected alike.
     - Bias bench at -40, 25 and 125 C (built). A model case that starts cold
       and ends hot is not built yet.
   * - C2
     - With ripple the detector reading cannot rank neighbouring codes, and
       without it the search follows static phase, while the calibration row
       passes without the search moving.
     - high
     - Sum the readings over delay codes spanning one whole state for each
       code, compare codes several steps apart, and start a case from the
       lowest-bandwidth code.
     - Model and logic cases. Not built yet.
   * - C3
     - The ring bench swept the control window with band and offset, so a
       ring reaching only 3.5 GHz at vref reported 4.0 GHz, and gaps in
       offset coverage were hidden.
     - high
     - The ring bench measures f_low_ghz, f_high_ghz and overlap_min_pct with
       vctrl at vref, sweeping only band and offset. The loop bench finds its
       band and offset the same way and trims vctrl only by the remainder,
       under one offset step.
     - Ring bench and loop bench (built). The control window is printed
       apart as ``window_low_ghz`` and ``window_high_ghz``.
   * - C4
     - Search bounds chosen by ring band cannot see R and C, which spread by
       20 % apart from the transistors: a code allowed at ss with low R falls
       to 35 deg with passives at 0.8.
     - high
     - Bound each speed class to codes that pass over the whole spread of R
       and C, and if a set comes out empty, make the currents track a like
       resistor.
     - Model rows over crossed passives and transistors. Not built yet.
   * - C5
     - The 40 ps background-step budget leaves out the ripple it is met with:
       27 ps for the step plus about 30 ps of ripple wander exceeds 40 ps.
     - high
     - The figure is the total PFD error with ripple present. Supply
       sensitivity is cut to about 0.1 % per 10 mV, and background offset
       steps are smoothed over about 200 ns.
     - Model row calibration_step, defined as total error with ripple. Not
       built yet.
   * - C6
     - The V-to-I pole, allowed down to 20 fc, costs up to 2.9 deg of phase
       margin that the model leaves out.
     - medium
     - Measure the V-to-I response loaded by the ring at each corner and put
       its pole into the linearised loop and the event-driven model.
     - Model bench. Not built yet.
