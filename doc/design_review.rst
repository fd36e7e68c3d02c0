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
       Every measured run uses a fixed carrier amplitude found by a short servo pre-run.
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
     - pg rises at fb 0.55 V and falls at 0.50 V, with a PMOS input pair, gated by a reference-valid
       detector that compares vbg with an independent VBE.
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
       eight cores (README bench table, design notes). The faults are not built yet (next steps).

Later findings
--------------

A second review of the plan, by reading, found DR10 to DR13. Each was checked with the shortest run that
shows it, where a run could.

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
       the link looks like a source of about 970 ohm, and every gate across the rail passes its 3.3 V
       rating.
     - high
     - rail_clamp, an NMOS shunt under a low-gain stage of the divided rail against vbg, enabled by
       ref_ok, draws under 1 uA below 3.2 V and sinks what the link delivers without letting the rail
       pass 3.3 V.
     - Not built yet, and listed in the open items. The clamp, its loop bench
       (clamp_phase_margin) and a 1 mA to 10 uA release at 3.3 V with the gate stress as a pass
       condition come with the corner step. No run was made here.
   * - DR11
     - The reference-valid detector compares vbg with one VBE, so its trip follows VBE and moves from
       about 98% of vbg at -20 C to 81% at 85 C. A legal part with a low vbg never raises pg when cold.
     - high
     - A PTAT drop added to the detector's VBE keeps the trip near 90% of vbg over temperature.
     - Still open, and listed. A detector of this kind (a separate delta-VBE cell, threshold at two
       thirds of an independent VBE plus a PTAT drop) read 89.8% to 90.2% of vbg from -20 C to 85 C on
       the reference bench at typical (signoff sim, schematic), and at least 85.4% over the mismatch
       samples. With it in the chip the system bench's servo at typical stopped at 0.95 us on the
       npn13G2 stop, which would void function_typical, so it is not in this cut. It comes with that
       stop's fix, with the rows ref_threshold, ref_ok_mismatch and pg_mismatch.
   * - DR12
     - The start-up search runs while the rail is still moving towards its settled value, and the
       comparators and delay lines run from that rail, so the frozen code can differ from the code found
       on a settled rail.
     - medium
     - cal_logic waits a counted number of carrier cycles after pg before its first trial, or the benches
       show the start-up code within one code of the held-rail code at every corner.
     - Still open, and listed. The settle wait is not built, because a counted wait would push the
       system run past its cycle budget before that bench is split. The system bench prints the rail at
       pg, at the freeze and at its end (vrect_at_pg_v, vrect_at_freeze_v, vrect_end_v). One typical
       run (signoff sim, schematic) read 2.31 V, 2.47 V and 2.35 V, so the first search ran on a rail
       that rose by 0.16 V and then settled 0.12 V lower. It froze code 14.
   * - DR13
     - A rail ramp of 0.27 V/us starts the bias cell through its own capacitances, so the start-up bench
       passes with a dead leaker, while a patch brought slowly to the coil gives no such current.
     - medium
     - None in the circuit unless a run shows it. The bias cell is released from its zero-current state
       on a rail that is already steady.
     - bias_start bench: a second bias cell on a steady rail starts from its zero-current state,
       both gate lines set by .ic, and must raise bias_ok within 1 us (bias_startup). One run at each
       corner (signoff sim, schematic) raised it 0.05 us (tt), 0.07 us (slow_cold) and 0.03 us (fast_hot)
       after the release. With the leaker's device switched off in a local copy of the netlist (not
       kept), neither the ramp nor the release started the cell at tt or slow_cold, so in this cell
       the ramp does not hide a dead leaker. The circuit needed no change.
