Design review
=============

The plan was reviewed before any circuit existed, from the specification and
the plan alone, and each fault below was worked through with numbers. A second
reading of the plan added cases C1 to C6, a review of the first loop on
transistors added P1 to P9, and a review of the revised plan added D1 to D5.
Each table keeps the failing case, its severity, the fix and the test or run
that covers it. Where that test or run misses or is not built, the last column
says so, and the item stands in ``signoff/pending``. Figures are in the
README's results table, each with its run.

Findings of the plan
--------------------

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
       code inside each damping code's bounds at N = 8 to 16 (model bench).
       Logic bench case ``n16`` (a background search inside narrowed
       bounds never leaves them, and damping is held). The committed bound table is still a
       placeholder (``pll_bounds_table`` in ``signoff/pending``).
   * - R2
     - An N step that loads only band and offset scales fc by 1/N: a 12 MHz,
       49 deg code at N = 16 gives 21.4 MHz and 36 deg at N = 8.
     - high
     - icp follows N (icp = icp16 N/16), bounds are in icp16 units, and
       icp16, gain, zeta, band, offset and dly are stored for each N.
     - Model rows at N = 8 to 16, the model's N-step case from 12 to 14, and
       the logic bench's N-step case (icp = icp16 14/16 and the codes stored
       for N = 14). The measured Kvco at 4 GHz is about twice that at
       2 GHz, so icp16 N/16 alone leaves fc at N = 8 near half its value at
       N = 16 (``doc/failures/model-bound-table-kvco.md``).
   * - R3
     - fb counted in the reference domain reads the beat, so the band search
       cannot tell a 4.2 GHz band from a 3.8 GHz one.
     - high
     - The frequency counter runs on fb_clk over a window that the reference
       domain opens and closes, with a handshake.
     - Logic bench start-ups at N = 16, 8 and 12, with the stored band and
       offset within 1 % of the target at each N.
   * - R4
     - Loss of reference decided through a synchroniser on the stopped
       reference clock never clears pump_en, and vctrl leaves the window in
       about 35 ns.
     - high
     - A detector in the fb domain clears pump_en on a second fb edge with no
       reference edge between, and release needs 16 reference edges.
     - Logic bench case ``n16``, reference stopped: pump_en cleared two fb edges
       after the last reference edge, released after the restart, relock.
       The model's own test stops and restarts the reference.
   * - R5
     - The offset that pairs a gain step cannot be found by frequency count:
       a 256-cycle count resolves 0.39 %, about 98 ps of phase at 5 MHz.
     - high
     - The clocked comparator ``vc_comparator`` tells the logic which side of
       vref vctrl sits, and the offset is stepped until it flips.
     - Comparator bench, logic bench drift case, and model row
       calibration_step.
   * - R6
     - A fixed sampling rule lands 1.9 to 4.1 sigma from the state boundary,
       where the reading is near zero for 19 % of alignments, and a delay
       found at one N is wrong at the others.
     - high
     - Replaced by the whole-state sum of C2. dly codes of one whole state
       are stored for each N and scanned again before every reading.
     - Logic bench detector known answers (whole state, no whole state).
       The model's detector case fails (``case_detector_ranking``).
   * - R7
     - Leakage into vctrl of 1 % of the least Icp gives 40 ps of static phase
       error, twice the limit.
     - high
     - All leakage at vctrl (pump off, damping and preset switches) stays
       under 4 nA at 125 C.
     - Loop bench ``leak_vctrl_na`` at every corner, and the mismatch
       bench's ``leak_max_na`` over 20 seeds and three control voltages.
   * - R8
     - Characterising every band and gain code by transient takes about 98
       minutes a corner on one thread.
     - high
     - The V-to-I current comes from DC operating points, ring frequency
       against current from about ten transients, and the loop bench
       characterises only the codes it runs.
     - The model and loop benches print ``cpu_s``. The characterisation
       takes about 15 CPU minutes a corner, over its 10-minute budget
       (``model_bench_time`` in ``signoff/pending``).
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
     - Start cold and warm to 125 C with codes stored at -40 C, and lock is
       lost and every stored N goes stale.
     - high
     - Offset re-centred continuously in lock, one step a window at most,
       the same change applied to every stored N.
     - Logic bench drift case (the offset follows 0.4 % one step a window,
       every stored N alike). Model warming case at tt (``case_warm_*``).
       The ring drifts 8.5 to 11.3 % at fixed codes over temperature
       against 3 % (``vi_temperature`` in ``signoff/pending``).
   * - C2
     - With ripple the detector reading cannot rank neighbouring codes, and
       without it the search follows static phase, while the calibration row
       passes without the search moving.
     - high
     - A reading sums the windows over the delay codes of one whole state,
       and a model case starts from the lowest-bandwidth code.
     - Model case ``case_low_start_*`` and the D2 ordering cases. One search
       step moves the reading by less than its spread without ripple
       (``case_detector_ranking``).
   * - C3
     - The ring bench swept the control window with band and offset, so a
       ring reaching only 3.5 GHz at vref reported 4.0 GHz.
     - high
     - The ring bench measures range and overlap with vctrl at vref,
       sweeping only band and offset.
     - Ring bench rows range_low, range_high and band_overlap.
   * - C4
     - Search bounds chosen by ring band cannot see R and C, which spread by
       20 %: a code allowed at ss with low R falls to 35 deg with passives at
       0.8.
     - high
     - The bound table is generated by the model over every corner crossed
       with R and C at 0.8 and 1.2 independently.
     - Model cases ``case_rc_low``, ``case_rc_high``, ``case_r_low_c_high``
       and ``case_r_high_c_low``. The committed table is still a placeholder.
   * - C5
     - The 40 ps background-step budget leaves out the ripple it is met with.
     - high
     - The row is the total PFD error with a 10 mV amplitude sine on vdd.
     - Model row calibration_step (total error with ripple). Missed: the
       ring moves about 0.66 % for 10 mV at 10 MHz against the 0.1 %
       budget (``vi_supply``).
   * - C6
     - The V-to-I pole, allowed down to 20 fc, costs up to 2.9 deg of phase
       margin that the model leaves out.
     - medium
     - The pole of the vctrl path, loaded by the ring, is measured by an AC
       run and enters the linearised loop and the event-driven model.
     - Model rows phase_margin (the characterisation's ``vi_pole_hz``, about
       1.2 GHz at tt).

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The ten-cycle transistor run at ss went from 24.8 to 223 ps (0.5 %
       off 4 GHz) and read locked, because only the sign of each cycle's
       correction was judged.
     - high
     - Pump-off passes of the whole transistor deck trim vctrl by secant
       steps until the ring runs within 0.002 % of 4 GHz where the loop will
       close, and give the fb edge. The settling run's oscillator is fitted
       to that deck. The transistor run delays the reference so that the
       edge after which pump_en rises meets fb at the settling run's static
       error. It is in lock only with no slip in any window, every error
       after pump_en within 10 ps of that static error, and the fed-back
       frequency within 0.02 % of 4 GHz. A separate run steps the reference
       phase by 20 ps and must show the control's excursion the right way
       and the error falling back.
     - Loop bench (``check_in_lock``, ``step_right_sign``, ``locked``), and
       the measurement tests of ``judge_in_lock`` (a loop drifting 0.5 %, an
       error 11 ps off early or late, a slip, a feedback that stops) and of
       ``judge_phase_step`` (a control moving the wrong way, an error that
       grows, open-loop errors kept out of the baseline, a control that
       returns).
   * - P2
     - A feedback that stopped was not a slip, nan and inf read as numbers,
       NaN samples were stepped over, the bench command's own figures had no
       tests, and the block deck runner exited 0 on ngspice errors.
     - high
     - Every reference window inside the run is judged. Tables, traces and
       corner parameters refuse values that are not finite. Band ends,
       largest leakage, oscillator gain, supply power, buffer delay, the lock
       verdict, the step judgement and the model agreement are in the tested
       measurement library. ``benches/dev/run_deck.sh`` fails on an error,
       an abort, a stalled step, a failed measure, a fallback operating
       point, a NaN or no figure.
     - ``make test`` (measurement tests).
   * - P3
     - The pump's amplifier matched a replica, so each bit's up/down ratio
       rested on four independent devices, and a 71 ps reset pulse turned
       that into +47/-28 ps at one sigma.
     - high
     - Replica removed. The real source and sink meet at the dummy node
       while up and dn are low, and an amplifier with eight devices a side
       trims the source bias until the dummy node sits at vctrl. PFD reset
       delay stages at 20 nm.
     - Mismatch bench row static_phase_error_mismatch (20 seeds, three
       control voltages). Missed: the steering hand-over stretches the down
       pulse at the top of the window, and at ff one seed's operating point
       does not converge. The reset pulse is 57.8 ps at ss against the
       plan's 50 ps (``pfd_reset_pulse``).
   * - P4
     - The offset step was 0.19 % of 4 GHz at ff, and the lower nibble
       rested on four single devices, so the DAC was not monotonic in about
       half the seeds.
     - high
     - Sixteen thermometer bands 10 % apart, the offset current a share of
       the band current through eight binary resistor legs, about 0.04 to
       0.055 % a step at every band and corner.
     - V-to-I bench (``offset_step_pct``, DNL over 20 seeds). Missed: the
       DAC is not monotonic under mismatch, about 33 LSB of worst DNL
       (``vi_offset_monotonic``).
   * - P5
     - At ff the sample delay's 2.4 to 2.9 ps steps spanned about 80 ps,
       under one 83 ps state at N = 8.
     - medium
     - Load unit 0.25 to 0.29 fF. dly changes only in the reference's high
       half, because a change in the low half can give an extra edge.
     - Project rows sample_delay_range and sample_delay_step (deck
       ``benches/sample_delay.sp``), and the same deck at the four
       crossings.
   * - P6
     - The supply sensitivity was measured at DC before the V-to-I changed,
       and nothing measured it at the ripple frequency.
     - medium
     - The V-to-I bench prints the ring's move for a 10 mV amplitude sine at
       10 MHz and the drift at fixed codes from -40 to 125 C.
     - V-to-I bench ``supply_move_pct`` and ``temp_drift_pct``. Missed:
       0.64 to 0.69 % against 0.1 %, and 8.5 to 11.3 % against 3 %
       (``vi_supply``, ``vi_temperature``).
   * - P7
     - The comparator's offset of about 21 mV sigma left vctrl up to 63 mV
       from vref after re-centring, so one search step moved the ring about
       0.5 %.
     - high
     - A 5-bit capacitive offset trim (code 16 the middle, SLVT input pair),
       searched by the logic at start-up while vc_preset ties vctrl to vref.
     - Project row comparator_search_step (comparator bench, 20 seeds), and
       the logic bench's trim known answers.
   * - P8
     - Slow transistors with R and C at 0.8 gave range_low = 2.293 GHz,
       because the frequency at fixed codes went as 1/(R C).
     - high
     - The ring's phase load is the drain capacitance of devices held off,
       so cap_scale no longer sets it, and the V-to-I current is vdd/2 over
       kit-type resistors.
     - Project rows range_*_passive_low and range_*_passive_high and
       band_overlap_passive_* (ring bench at both passive crossings).
   * - P9
     - Fast transistors with R and C at 1.2: the oscillator run at band 4,
       offset 255 stopped with "timestep too small", and the window run at
       ff had a NaN operating point.
     - high
     - At the bias block's zero-current start-up state the V-to-I's
       amplifier outputs, vbn, ibias_vi and the band decode nodes had no DC
       path. Each now has a large resistor to a rail, and the oscillator
       deck sets the start-up nodes with ``.nodeset``.
     - Project rows at ff with R and C at 1.2 (ring bench), and the ring
       bench's window figures at ff.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - An N step loaded the new offset through the 1 MHz pole, so the error
       was still 45 ps at 400 ns, and where the offset supplies the whole
       step the loop slips.
     - high
     - fast_settle shorts the offset pole for 13 reference cycles while an N
       step loads its codes, and band, offset and sel change at one terminal
       count.
     - Model rows nstep_settle and nstep_pulse in both band-choice outcomes,
       and the logic bench's N-step case.
   * - D2
     - The consecutive-edge difference sees only noise above the loop
       bandwidth, so the search moves the wrong way.
     - high
     - The difference is taken against the state L = 16 reference edges
       earlier (a register).
     - Logic bench detector known answers at L = 1, 3, 5 and 16, and the
       model's ordering cases. Missed: one search step moves the reading by
       less than its spread without ripple (``case_detector_ranking``).
   * - D3
     - 255 offset steps of 0.05 % span 13.6 %, so eight bands cannot cover
       the corners and the resistor spread.
     - high
     - Sixteen bands 10 % apart with an offset span of about 16 %.
     - Ring bench range and overlap rows at the corners and the passive
       crossings.
   * - D4
     - A fixed offset current copied to every N is twice the fraction at
       N = 8 that it is at N = 16.
     - high
     - The offset current is a share of the band current, so a copied
       change is the same fraction at every N.
     - Logic bench drift case (every stored N moved alike) and the model
       warming case. The drift at fixed codes misses its 3 %
       (``vi_temperature``).
   * - D5
     - Presetting vctrl sets the frequency but not the phase, so the 10 ps
       verdict fails by construction.
     - high
     - The pump-off pass measures the fb edge and the reference delay is set
       from it.
     - Loop bench (see P1).

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Patch
     - Caught by
   * - logic_longer_way
     - ``tests/faults/logic_longer_way.patch``: the detector takes the phase
       difference the longer way round.
     - Row logic_bench (logic bench).
   * - loop_filter_ripple_cap
     - ``tests/faults/loop_filter_ripple_cap.patch``: C3 typed as 5.45 pF,
       so b is about 4 and the peak phase margin about 38 deg.
     - Row phase_margin (model bench).
