Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
specification, the locked limits and the plan. They worked concrete cases through it by hand and reported
only faults that they could show. The plan was fixed for each one, and no limit was eased. The table keeps
each finding in our words, with the bench or run that covers it in the current design. "Not yet" names the
step that will bring the missing test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At carrier onset vreg is 0 V, so both pull-downs of each 1.2 V to vrect shifter are off and the
       enable and the code float up with the rail. A switch can then stay on with its ac node low, the
       rail is shorted through the opposite NMOS and the chip never starts.
     - high
     - A vrect-domain supervisor makes en_hv from bias-valid and an undervoltage detector, and holds every
       level_up output low while vcore is absent, so the code is 0000 until the search starts.
     - startup bench from the zero state (largest vrect minus gate voltage of either switch before
       bias-valid, code at the delay lines before pg); supervisor bench, which also carries a second
       shifter whose nodes are set the wrong way by .ic, in the same transient on a rail already at
       {vdd}. The wrong-way run on the whole circuit is not built yet
       (next step, with the corners).
   * - DR2
     - A passive start at the carrier that holds the running chip at 2.0 V leaves only 1.2 to 1.4 V of rail
       at slow_cold, below the references' headroom, and each pg fall dropped the rectifier back to passive.
     - high
     - Active rectification starts from the vrect domain once the bias is valid (1.1 to 1.2 V of rail). A pg
       fall resets the search without going passive. Bias, bandgap and LDO work from 1.6 V at slow_cold.
       Every measured run uses a fixed carrier amplitude, found by the servo bench for its corner, rail and load.
     - startup bench at a fixed amplitude; system bench with a carrier dip that drops pg, after which pg
       returns and the code freezes again (project row recalibration). The dip is 4.5 us at 30%, since
       2 us can't drop pg at 1 mA (design notes). Slow_cold is run by sign-off and listed while it
       misses.
   * - DR3
     - At a 3.3 V rail the cross-coupled NMOS gates and the latch input see 3.4 to 4.3 V, over the 3.3 V
       rating of HV devices.
     - high
     - Every gate driven from an ac node is limited below 3.3 V, and the switch driver's low level is
       bounded.
     - system bench prints the largest gate-source and gate-drain voltage of the bridge, comparator-input
       and latch-input devices from onset to the end (project row gate_stress, 3.3 V).
   * - DR4
     - Two ns after turn-off the latch sees only about 6 mV for each 0.5 ns step of the code, so a 15 mV
       latch offset moves the code by more than two steps.
     - high
     - The latch is auto-zeroed during conduction (2 mV at 3 sigma), samples a short and known time after
       the gate crossing, and that shift is folded into the delay as a fixed offset.
     - latch bench with the real tank, turn-off stepped by 0.1 ns across the zero crossing (project row
       latch_boundary, within 0.25 ns); system bench prints the frozen code's turn-off error. The 30-seed
       run belongs to the next step.
   * - DR5
     - pg fell inside the droop that the specification allows, and rose on a ramping reference.
     - medium
     - pg rises at fb 0.55 V and falls at 0.50 V with the rail at 2.0 to 2.5 V, with a PMOS input pair,
       gated by a reference-valid detector that compares vbg with an independent VBE. Toward 3.3 V the
       hysteresis nearly vanishes, because the hysteresis switch's body is at the rail, so there pg can
       still fall in a load step's droop (listed, pg_comp/fall_after_load_step).
     - startup bench prints vreg when pg rises and the largest vreg during start (project row
       vreg_start_max, 1.32 V); droop bench prints pg's lowest level and the code at the end.
   * - DR6
     - At 10 uA of load a fixed-bias, OTA-dominated loop must cross over below 0.2 MHz for 45 degrees,
       which gives far more than 150 mV of droop.
     - high
     - The output pole is dominant at every load, a follower drives the pass gate, the OTA carries a
       pole-zero pair, and the follower's bias tracks the load.
     - regulator_ac at 10 uA and 1 mA (specification) and 0.1 mA (project row), and droop.
   * - DR7
     - One npn13G2 instance a side gives about 35 mV of sigma at vreg, so 30 samples pass only 5 to 50% of
       the time.
     - high
     - Both sides are unit instances in a common-centroid array, at least 8 against 64, and the error
       budget adds its terms root-sum-square.
     - vreg_mismatch (30 samples at -20 C and 85 C) through sign-off. The 300-sample bandgap run is not
       yet made (next step, with the corners).
   * - DR8
     - A switch sized for the plan's conduction loss needs 735 um and its drive alone takes 110 to 150 uA.
     - medium
     - The budgets use the rms factor of 2.6, the switches are 450 to 500 um, and the drivers get
       2 x 50 uA.
     - efficiency bench prints its loss split (each switch's loss and the control supply's power).
   * - DR9
     - The CPU budget left out the planted faults and assumed a time for each carrier cycle.
     - medium
     - The first system run at typical is timed, and the faults aim at short benches.
     - The first system run at typical took 6.7 s of wall time a carrier cycle with eight runs sharing
       eight cores (README bench table, design notes). With the servo found outside CI, the CI run of
       1ed36e0 took about 101 minutes, and it is listed against 90. Two faults are planted: a feedback
       string segment that the reference bench catches, and a wrong-track drop in the bridge layout that
       LVS catches. The model and logic faults come with the model and the logic's flow.

Later findings
--------------

A second review of the plan, by reading, found DR10 to DR13, the review of the first whole-circuit cut
found DR14 to DR19, and a review of the changed plan found DR20 to DR26. The supply's start at the
crossings of the ranges found the last row. Each is covered by a bench and
a row where a run can show it. Block figures are from signoff sim on the schematic at the three corners;
whole-circuit figures are in the README's results, from the CI run named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - With the carrier set for a 3.3 V rail at 1 mA, a release to 10 uA lifts the rail by about 1 V, since
       the link looks like a source of about 970 ohm, and every gate across the rail passes its rating.
     - high
     - rail_clamp: an NMOS shunt under a low-gain stage of the divided rail against a filtered vbg,
       enabled by ref_ok, under 1 uA below 3.2 V, sinking what the link delivers below 3.3 V.
     - clamp_ac (clamp_leak, clamp_voltage): 0.54, 0.41 and 0.77 uA at 3.2 V, and 2.5 mA sunk at
       3.268, 3.260 and 3.279 V at tt, slow_cold and fast_hot. The release bench (release_rail,
       gate_stress_release) takes 1 mA to 10 uA with 1 us edges at every corner.
   * - DR11
     - The reference-valid detector's trip followed VBE, from about 98% of vbg at -20 C to 81% at 85 C.
     - high
     - A detector at two thirds of an independent VBE plus a PTAT drop, from its own delta-VBE cell.
     - reference (reference_valid_threshold, reference_valid_mismatch, pg_mismatch): 89.7% to 90.2% at
       -20 and 85 C at every corner, 85.4% to 93.7% over 30 samples at typical, ref_ok and pg high in
       every sample at typical and slow_cold.
   * - DR12
     - The start-up search ran on a rail still moving towards its settled value.
     - medium
     - cal_logic waits 24 carrier cycles after pg before its first trial.
     - cosim (settle_wait): first trial 2.62 us after pg. The recovery bench compares the code found
       after the dip with the code found on the held rail (code_settled, within one code).
   * - DR13
     - A rail ramp can start the bias cell through its capacitances and hide a dead leaker.
     - medium
     - None in the circuit. The bias cell is also released from its zero-current state on a steady rail.
     - bias_start (bias_startup): bias_ok 0.05, 0.07 and 0.03 us after the release. With the leaker
       switched off in a local copy, neither start worked at tt or slow_cold.
   * - DR14
     - The undervoltage detector tripped at 1.26 V at slow_cold, above the 1.17 V passive rail, so the
       chip never went active there.
     - high
     - A passive rail of at least 1.55 V at slow_cold, with the trip below it at every corner. Before
       en_hv a diode-connected replica holds each switch gate just under threshold, so the switch
       conducts through its channel when its ac node rises above the rail.
     - supervisor (passive_rail, uv_trip_margin): passive rail 1.859, 1.889 and 1.804 V, trip margin
       0.739, 0.624 and 0.868 V at tt, slow_cold and fast_hot (CI run of b7aad2d, schematic). startup:
       the chip goes active at slow_cold (en_hv at 7.23 us, 1.27 V of rail), but the rail reached only
       1.50 V by 16 us and pg did not rise, so the row is listed (CI run of 1ed36e0, schematic).
   * - DR15
     - The trim range was not centred and code 0000 left the switch nearly passive.
     - high
     - A fixed delay stage ahead of the ladder, tracking rail and process.
     - trim (trim_range, trim_step, trim_monotonic), latch, the optimum bench outside CI (optimum at
       code 7.9, 3.8 and 6.2, code 0 conducting 77 to 89% of the window), and system (code_centred,
       toff_error).
   * - DR16
     - The calibrated and forced efficiency runs measured different states.
     - high
     - One held rail in one run: the calibrated window with done two cycles ahead, then each
       neighbour forced on the code pins with 1 us of settling before its window; stored energy
       averaged over whole cycles, and a drift of more than 5 mV fails.
     - efficiency (efficiency, neighbours) and the measurement tests (tests/test_measure.py).
   * - DR17
     - On a 3.3 V rail the off-state bridge devices pass the 3.3 V gate rating.
     - high
     - By design (cascode or gate limit, shorter body-diode conduction).
     - gate_stress and gate_stress_release, with the device printed. Not fixed: the CI run of b7aad2d
       gave 3.64 V at fast_hot in the system bench and 3.98 V through the release (schematic), and
       rect_core at fast_hot read 3.70 V, MN1 gate to drain, an ac node above the rail through the body
       diode during the 4.9 ns turn-on (signoff sim, schematic).
   * - DR18
     - An inverted early/late sense would pass every row.
     - medium
     - None in the circuit.
     - latch (early_before_zero, 1 at every corner) and system (toff_error).
   * - DR19
     - The NMOS pair's gate limiter costs a threshold at a low rail.
     - medium
     - Limiting only above a rail of about 1.95 V at tt (2.35 V at slow_cold, 1.45 V at fast_hot): a
       PMOS beside each limiter passes the full opposite ac swing below that, switched by a small rail
       detector.
     - startup and the supervisor's passive rail (see DR14).
   * - DR20
     - Even a trip below the passive rail starts too late at slow_cold on a 1.17 V passive rail.
     - high
     - The passive rail raised to at least 1.55 V.
     - startup (startup at slow_cold) and supervisor (passive_rail). The passive rail is met (DR14), and
       the system bench at slow_cold reached pg at 11.5 us and froze a code (CI run of b7aad2d,
       schematic). The start-up run at slow_cold reached its end in the CI run of 1ed36e0 without pg,
       because the active start at 10 uA is too slow (see DR14), and the row is listed.
   * - DR21
     - At fast_hot the rail can pass 3.2 V at start-up before ref_ok enables the clamp.
     - high
     - ref_ok first, or a coarse guard before it.
     - gate_stress over the start-up at fast_hot. The coarse guard is not built, and it is listed.
   * - DR22
     - The clamp's loop had no phase margin with a high-gain stage.
     - high
     - A low-gain stage whose bias rises as it clamps, and a filtered vbg.
     - clamp_ac (clamp_phase_margin): 74.7, 72.6 and 76.5 degrees.
   * - DR23
     - One dip length dropped pg with en_hv high at typical only.
     - medium
     - The dip is sized per corner, 4.7 nF x (vdd - 1.2 V) / 1.37 mA.
     - recovery (active_rerun, recalibration).
   * - DR24
     - The whole sequence in one system run could not fit in CI.
     - high
     - system, recovery and release run side by side, held-rail benches start from the running state.
     - The bench times in the README, from the CI run.
   * - DR25
     - A clocked logic load pulls vreg far below its row and drops pg.
     - high
     - pg_comp reads fb through a 1 Mohm, 0.2 pF filter.
     - pg_dip (pg_held_in_dip, pg_held_clocked_load, pg_fall_after_dip): pg held through a 50 ns dip to
       0.95 V and ten 100 pC bursts, and falls 143, 197 and 102 ns after vreg passes 1.0 V in a long
       fall. The bench does not reproduce the first cut's pg fall without the filter, and the 21 to
       35 mV overshoot after a burst is not damped further.
   * - DR26
     - A comparator's arm latch node al is set by a slow ramp.
     - medium
     - al is a plain inverter on acl, and a weak PMOS restores acl to vctl while al is low, so al
       switches on an edge driven by its ac node and draws no static current.
     - The whole-circuit runs with a step cap, 0.2 ns until the CI time asked for 0.3 ns (design
       notes). Without the cap the runs still stopped at al's clean edge, and later at the output
       latch's snap (signoff sim, schematic), so the cap is kept. In the
       CI run of b7aad2d every system, recovery, release, droop and efficiency run reached its end. The
       start-up runs at tt and slow_cold stopped at 3.875 us on a breakpoint of the bench clock; with a
       clock without breakpoints every run of the CI run of 1ed36e0 reached its end (design notes).
       In the CI run of 0666cce, with KLU and the 0.3 ns cap at tt and slow_cold, four whole-circuit
       runs stopped again (fast_hot system and recovery, tt droop and release); they are listed.
   * - Supply start
     - At 3.3 V and -20 C the start-up holds on the bandgap drive and pass gate stayed on, so vreg never rose.
     - high
     - Both holds take bias_ok as their gate.
     - reference (pg_mismatch_high_cold: pg high in 30 of 30 samples; vreg_mismatch_high_cold 5.58%,
       listed with DR7) and signoff/crossings.toml (SIGNOFF PASS), CI run of 0666cce, schematic.
