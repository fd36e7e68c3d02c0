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
