Design notes
============

Each entry is a failure met while building the circuit or its benches, with its cause and the fix.
Figures are schematic figures at typical unless the entry says otherwise.

Whole circuit and benches
-------------------------

Preset by operating point
  The first whole-circuit benches preset the rail by holding it at {vdd} during the operating point.
  The operating point of the rectifier and supply together did not converge (gmin and source stepping
  failed, then the transient operating point stopped with "timestep too small"), while the supply alone
  converged. The latches of the comparators, the latch and the shifters have no unique DC solution.
  Fix: every whole-circuit run starts from the zero state (uic), and a preset run holds the rail at
  {vdd} through a 1 ohm bench switch until the chip has started, then releases it.

Servo runs
  A servo of three short runs with a secant on the rail's slope needed the chip up in every run, which
  costs a start-up each time. Fix: one run with the rail held at {vdd}, the carrier stepped from one
  amplitude to 1.2 times that, and the mean current into the holding source read on both plateaus. The
  amplitude at which that current is zero holds the rail by itself.

Servo repeated in every run
  Every whole-circuit run began with its own 4.6 us servo, 46 of its 136 to 290 carrier cycles, and
  the servo found the same amplitude each time for the same corner, rail and load, so about a fifth
  of the CI run went into repeating it. Fix: the servo is a bench of its own (benches/servo.sp), which
  ``make running`` runs at the three sign-off corners for the four rails and loads that the runs use.
  benches/amplitude.inc holds the results, and each deck takes its amplitude from it by the corner's
  vcore, rail and load, and stops when none is listed. The include carries a digest of the netlists
  and bench files that the servo ran with, and a test fails when they change without ``make running``.

Held-rail start from the running state
  A held-rail bench that starts from zero spends about 6.5 us bringing the chip up before its servo
  and again before its measurement. The operating point of the whole chip with the rail held does not
  converge (NaN after source stepping). .ic on 21 supply nodes with uic left pg low at 0.5 us and vreg
  at 1.37 V after 2 us, and .ic on every node with uic kicked vreg to 1.69 V within 2 ns, because the
  devices' inner nodes start at zero and .ic can't name them (a '#' in the name is a syntax error).
  Fix: .ic on every node of the chip from a held-rail run at typical (benches/running.inc, written by
  make running), without uic, so the operating point holds those nodes and solves only the inner ones.
  It converges, and pg stayed at 1.18 V and vreg between 1.189 and 1.198 V over the first 2 us (signoff
  sim, schematic). KLU stopped with "out of memory" on that operating point, so the benches keep
  SPARSE. running.inc names the chip's nodes, so it is made again whenever a schematic changes.

Run time of the whole circuit
  The plan assumed 2 to 4 s of CPU a carrier cycle. A profile of the whole circuit at typical (system
  deck cut to 3 us, gear and reltol 1e-4 as the supply benches use) took 1700 accepted time points a
  cycle, and about 20 s a cycle. The points crowd into the two conduction windows, where the comparator,
  the delay line and the latch's sample chain all switch within 8 ns (median step 10 ps there). No node
  was found oscillating. Trapezoidal integration at reltol 1e-3 cut it to about 460 points and 8 s a
  cycle. The whole-circuit decks therefore set their integration options in the netlist,
  since ``reset`` drops options given in ``.control``, which at first left every servo and measured run
  at the slow setting. The timelines were cut to fit: the system bench runs 28 us after its servo, the
  start-up bench 16 us, droop 15 us and the efficiency runs 11 us and 7 us.

Logic dropped trtol to 1
  Every whole-circuit deck ran with trtol at 1, because an XSPICE device (the cosim logic and its
  bridges) makes ngspice lower it for the whole circuit and ``.options trtol`` is overridden. On this
  machine the clean-clone CI run of ccdac26 had its system runs still going after 74 CPU minutes,
  against 46 to 50 minutes in the CI run of 1ed36e0, and a reference run took about 28 s against 12 to
  18 s, so the machine is about 1.7 times slower and the whole run would have passed two hours. Fix:
  ``set xtrtol=7`` in every deck with the logic that CI runs (system, recovery, release, startup,
  droop, efficiency and cosim). The servo and running-state decks keep trtol at 1 until ``make
  running`` is run again, so the amplitudes were found at trtol 1 and are used at 7.

CI over two hours on the slower machine
  The CI run of 782f101 did not finish within 120 minutes. Its runs add up to about 1090 CPU
  minutes, 917 of them in the whole-circuit runs, and each of those takes 15 to 17 s a carrier cycle
  here: about 500 points a cycle on the 0.2 ns step cap, 3.5 Newton iterations a point and 8 ms of
  device loading an iteration, 60% of it in the PSP models (perf on a 1 us held-rail replay of the
  droop deck at typical, schematic). Three changes, each measured on that replay:

  - Step cap 0.3 ns, and 0.2 ns at fast_hot. The 1 ns step (no cap) stopped at 1.045 us at typical,
    and 0.5 ns at 4.05 us in the fast_hot efficiency run and 5.996 us in the fast_hot system run,
    each naming the bandgap's npn. A replay of the typical stop with every node saved showed one
    comparator's output latch (on and on_n) snapping within one 1 ns step as its input stage fell,
    and the retries went down to a step of 1e-21 s. In the stored ngspice source that was read
    (dctran.c and niiter.c of imr/ngspice, not the installed version), a failed step is retried from
    the failed iterate rather than the last accepted point. The fast_hot stops were not replayed.
    xtrtol 3 and
    4 without a cap stopped at fast_hot too (system, 4.29 and 4.49 us); trtol 1 passed but took 670
    points a cycle. 0.3 ns passed both of those fast_hot stops (efficiency to 4.2 us, system to
    6.1 us) but stopped the fast_hot release run at 3.998 us, at the end of the load's fall, so
    fast_hot keeps 0.2 ns. At typical and slow_cold 0.5 ns ran through the droop runs and the
    slow_cold system run without a stop, and 0.3 ns cuts the iterations a cycle by 20% against
    0.2 ns. The decks tell fast_hot by its 1.2 V domain (vcore 1.26 V, the only one above 1.2 V).
    With 0.5 ns the slow_cold system run read the turn-off 3.53 ns late at code 0, against 4.56 ns
    early with 0.2 ns, so that figure is not settled by the step at code 0.
  - KLU in place of SPARSE: the factor and solve times per iteration fell from 2.2 to 1.1 ms, on the
    same time points. KLU had stopped on the running state's .ic ("out of memory"); benches/
    make_running.py now leaves out the nodes that only r3_cmc resistors touch (their thermal nodes
    and the taps of the resistor strings, 236 of 690), and the operating point solves them.
  - One efficiency run: the calibrated window, then each neighbour forced through a stdcell mux on
    the code pins, with 1 us of settling before its window, all on one held rail (16 us against
    three runs of 10 us). ngspice pauses the run at 10 and 13 us (stop and resume), and the control
    script sets the bench's code levels, which reach the mux through 1 kohm, 1 pF and a buffer. The
    forced runs had been in steady state after about 1 us: their per-cycle input and output powers
    were flat from 1 us on at typical, within the cycle-to-cycle spread of about 1 point at slow_cold.

  The servo amplitudes were found again with the new solver (make amplitude), from the same running
  state.

  Outcome (clean-clone CI run of 0666cce, schematic): about 105 minutes, but four whole-circuit runs
  stopped with "timestep too small": the fast_hot system run at 13.61 us and the fast_hot recovery
  run at 6.91 us, both on the 0.2 ns cap that had never stopped there with SPARSE, and at typical the
  droop run at 3.37 us and the release run at 0.30 us on the 0.3 ns cap. Replays of the release stop
  to 0.6 us: KLU at 0.3 ns stopped at the same 0.296 us, while SPARSE at 0.3 ns, KLU at 0.2 ns and
  SPARSE at 0.2 ns ran through. So KLU, with the larger cap, is the likely cause, though the new
  amplitudes and the rewired pg load also changed every trajectory. Not yet fixed: the next step is
  SPARSE again with the 0.3 ns cap at tt and slow_cold, and make amplitude, with every whole-circuit
  run proven to its end at every corner. The fast_hot efficiency run also gave no value: done rose at
  7.876 us, 0.8 us later than at the other corners, so less than two cycles before the window.

Loads on pg and done wired backwards
  benches/chip.inc gave the stdcell loads on pg and done as ``xpgload pg pgbuf vreg 0 sg13g2_buf_1``,
  while the kit's pin order is X A VDD VSS, so in every whole-circuit bench the output of a buffer
  whose input floated drove pg and done against their own drivers. Fix: pg and done go to the A pins.
  The running state had been taken with the swap, so benches/make_running.py leaves the two loads'
  nodes to the operating point, and the servo amplitudes were found again.

Supervisor servo at the top rail
  The shifter row runs the supervisor bench at 3.3 V and 1 mA, where carrier amplitudes of 0.3 and
  0.4 V never reached the rail. Both slopes came out the same, the secant gave 96 V, and the passive
  run stopped with "timestep too small" at 0.62 us, so the row had no value. Fix: the first
  amplitudes scale with the rail (0.15 and 0.2 times it), and a servo whose two slopes agree within 5%
  fails with its own message. The fast_hot runs then passed at both rails (signoff sim, schematic).

npn13G2 stopped the whole-circuit runs
  With trapezoidal integration at reltol 1e-3 the whole-circuit runs stopped with "timestep too small",
  naming an npn13G2 unit of the bandgap. The npn is only the device that ngspice names last. Replaying
  the stops with every node saved (signoff sim, schematic) showed the bandgap quiet and one comparator's
  arm latch snapping at each stop: in the fast_hot servo at 2.0 V (0.642 us), al rose from 0.81 to
  0.90 V while aln fell from 1.84 to 1.38 V on 1 ns steps, and in the fast_hot efficiency run at 2.5 V
  (3.600 us, 49.5 ns into a half-cycle) aln fell from 1.76 to 1.04 V on 0.2 to 0.33 ns steps, with the
  other side's delay ramp rising at the same time. The regenerative pull-up on al (design review, DR26)
  had only moved the stop. Raising itl4 to 200, trtol to 2 or adding rshunt left the same stops or moved
  them. Two changes removed them. A 30 fF MIM capacitor on aln spreads the snap over about 1 ns, which
  the fast_hot servo then passed, and a 0.2 ns step cap on every whole-circuit tran carried the
  efficiency run past its stop, 14% slower than the uncapped replay to the same point. The efficiency
  runs at fast_hot and slow_cold then reached their end (75.5% and 76.5%, neighbours 0.37 and
  0.57 points), as did the fast_hot system run, at about 10 s of wall time a carrier cycle with
  four runs on the machine (these three runs came before the passive-start changes to the bridge and
  the comparator). aln snaps as its ac node falls, about half a carrier cycle before that side's next
  turn-on, so a snap stretched to 1 ns leaves the turn-on where it was. Both changes are kept.

Arm edge as a restored inverter
  The arm signal al of each comparator rose on a 1 uA current-source pull-up and then snapped through
  its keeper, and that creep was where the whole-circuit runs stopped (entry above). al is now a
  plain inverter on acl (MP8 with MN8), and a weak PMOS (MP25, 0.5/2 um) restores acl to vctl while al
  is low, so MP8 is off and the stage draws no static current; aln, its inverter and the 30 fF
  capacitor are gone. Without the 0.2 ns step cap the runs still stopped (signoff sim, schematic): the
  fast_hot system run at 8.623 us, the tt start-up servo at 3.373 us and the fast_hot efficiency servo
  at 0.992 us, each naming an npn13G2 unit. A replay of the fast_hot system stop with every node
  saved showed al of one comparator rising from 0.08 to 1.60 V in 0.4 ns as acl followed its ac node
  from 0.90 to 0.50 V, a clean input-driven edge, while the bridge's other side turned off and the
  coil current reversed. Newton loses that point on 1 ns steps all the same, so the cap is kept. The
  same runs without the cap took 11 to 14 s a carrier cycle with eight runs on the machine, no faster
  than the capped runs of the CI run of 8c28b9f, so in these benches the cap is not what makes CI long.
  Held at the rail, the cap does cost time: ten cycles of the forced efficiency deck at tt took 55 s
  without it and 78 s with it (signoff sim, schematic).

Efficiency runs in different states
  An earlier trapezoidal run measured 73.7% at the calibrated code 13 and 77.5% and 77.1% at codes 12
  and 14. The calibrated run's window started 0.2 us after the rail was released, without checking
  that done had risen, the forced runs measured 5 to 7 us after a rail step while pg can take 6.4 us,
  and the stored energy came from two point samples of a rail with 12 mV of ripple (design review,
  DR16). A 5 mV difference is about 0.8 points and a 20 mV drift 3 points, the size of the gap. Fix:
  every run holds the rail at 2.5 V through its windows of 20 cycles, the rail's holding current
  counts as output, done must rise two cycles before the calibrated window, the stored energy is the
  mean over the first and the last cycle, and a rail that drifts more than 5 mV over a window fails.
  The measurement tests hold a known answer for each of these. The three windows are now parts of one
  run (entry on the CI time above).

Carrier dip too short to drop pg
  The plan's bench dip of 2 us at 30% amplitude can't drop pg with the 1 mA load. At 30% the
  open-circuit tank voltage (about 1.2 V peak) is below the rail, so the rail only discharges, at about
  1.37 mA into 4.7 nF. A fixed 4.5 us dip was right at typical only (design review, DR23). Fix: the
  recovery bench sizes its dip as 4.7 nF x (vdd - 1.2 V) / 1.37 mA, about 4.5, 2.7 and 7.2 us at
  typical, slow_cold and fast_hot.

Negative vreg before the regulator starts
  A plain current sink of 1 mA on vreg pulled the unpowered rail to -0.85 V, clamped only by junctions,
  and with it pg and the logic's buffers. Fix: the bench load is a sink that fades below 0.6 V, as the
  logic it stands for does.

ngspice control language
  ``source`` of a command file loads it as a new circuit and drops the bench, and ``$&vector[index]``
  is not expanded. Shared control steps are therefore ``.include`` fragments with their own
  ``.control`` block, and indexed values go through a plain vector first.

Rectifier
---------

Slow comparator turn-on
  The first comparator took about 8 ns to turn the switch on, because ac edges coupled through the
  input device's gate-source capacitance into the common-gate node. Fix: a 150 fF cap_cmim from that
  node to vrect. Too many threshold units on the comparison node, and a turn-on path through the delay
  line, kept it near 8 ns. Fewer units and a turn-on path that bypasses the delay line (the driver's
  OAI21 input) brought it to 4.1 ns at 2.5 V (rect_core bench). That is still over the plan's 2 ns, and
  it is listed.

Spurious turn-off right after turn-on
  A switched threshold current source left a node floating at vctl, and its charge dumped into the
  comparator output when it was switched in. Fix: anticipation by steering part of the input device's
  current to vss while the switch is on.

Latch read early at every code
  The latch captured its result at the next turn-on, when ac1 was already 0.6 V above vctl and the
  sample switch leaked into the held sample. Its register also never loaded, because the inverter in
  front of it was no stronger than the keeper, and its long-L sample delay gave a 4 ns window with
  glitches. Fix: the register is clocked when ac1 falls, the inverter is stronger with 8 um keepers,
  and the sample delay uses standard inverters (about 1 ns).

Latch offset from charge injection
  Charge injection of the sample switch moved the decision boundary to +0.51 ns. A 0.5 um dummy switch
  over-corrected to below -1.1 ns and a 0.3 um one gave -0.59 ns with a 1 um sample switch. Fix: a
  0.3 um dummy with a 2 um sample switch gives -0.14 ns (latch bench).

Latch bench zero crossing
  A separate run with a late turn-off put the zero crossing 2.4 ns later than in the swept runs,
  because the crossing moves with the timing of earlier cycles. Fix: each swept run extrapolates its own
  zero from the switch current over the 2 ns before turn-off.

Trim bench at 2.0 V
  The operating point failed at code 2 and above, and uic failed at the first step. Fix: the bench ramps
  its supply over 10 ns and measures the output after the input edge.

Latch bench read the wrong cycle
  The bench read the decision 5 ns after the last turn-on, which is the previous cycle's result, and
  compared it with the last cycle's zero crossing while the tank was still ringing up. That alone gave
  most of the +1.55 ns at fast_hot. Fix: the active runs end 260 ns after the first active turn-on and
  the decision is read 55 ns after the last one.

Latch bench operating point
  The sample node and the amplifier inputs have no DC path while the switch is off, so the operating
  point fell back to a transient at slow_cold. Fix: .ic on the floating nodes and .nodeset on the
  bistable ones. The bench converges by gmin stepping at all three corners.

Trim range not centred
  Code 0000 turned off about 6.3 ns early at typical, so the rectifier was nearly passive at start-up,
  and the best code lay beyond 15 at fast_hot (design review, DR15). Fix: a fixed stage ahead of the
  ladder, its ramp from three 5 uA units with its own reference, tripping near vctl minus Vtp, so its
  delay grows with the rail and with process speed as the comparator's need does. Code 0 now conducts
  77 to 89% of the window, and the optimum bench puts the optimum at code 7.9, 3.8 and 6.2 at tt,
  slow_cold and fast_hot (signoff sim, schematic, with the comparator of this cut).

Shared mirror gate in the delay
  The fixed stage's ramp snapped up and kicked the ladder's mirror gate, lowering the ladder current,
  so the steps grew by about 14%. Fix: the fixed stage has its own reference.

Ladder steps shrank with code, and spread over corners
  The detector answered a slow ramp slowly, so the steps fell from 0.49 to 0.36 ns along the code, and
  the MIM capacitors' corner spread of about 10% with a trip set mostly by Vtn spread them over
  corners. Fix: positive feedback from the detector onto the ramp, a ratioed detector whose trip
  partly follows the rail, and 8/2 ramp sources. Range 6.31, 6.55 and 6.41 ns, largest step 0.47,
  0.48 and 0.47 ns (trim bench).

Latch sample window collapsed
  Shortening the sample chain by two gates left a one-gate window that never opened at slow_cold.
  Fix: the whole window moves two gates earlier at the same width. The boundary then read +0.19,
  -0.12 and +0.22 ns. It depends strongly on the dummy switch's width (+0.33, +0.10 and -1.03 ns at
  fast_hot for 0.30, 0.35 and 0.6 um), and it has not been run over mismatch.

Optimum bench
  The whole core's operating point fails, so every run of the optimum bench starts from zero with uic,
  and ngspice's vector(n) holds 0 to n-1 rather than zeros. Extrapolating the zero crossing from the
  2 ns before turn-off overstates the error far from the optimum, so the bench trusts only the two
  codes that bracket it.

Passive start
  With both pairs cross-coupled before en_hv, MP1 and MN2 stay on after each peak and hand the rail
  back to the tank (passive rail 1.36 V at slow_cold). With only the PMOS gates passed to the opposite
  ac node the rail reached 1.56 V from a 1.5 V preset, but from the zero state the chip stalled at
  0.58 V, because below about 0.9 V the pass devices don't conduct and the released gates float low, so
  both switches turn on. A transmission gate from each PMOS gate to the opposite ac node while en_hv is
  low no longer stalls, since its PMOS half lifts the gate whenever that node is above the PMOS threshold, but the
  switch then stays on for the whole half-cycle and conducts backwards while its own ac node is below
  the rail. From the zero state at slow_cold (core alone, 0.1 mA, carrier for 2.0 V at 1 mA) the rail
  settled at 1.49 V, against 2.10 V and still rising at 12 us without it. Fix: while en_hv is low the
  driver lets go of gp (MP23 now has its own NAND with en_hv), and a diode-connected replica of a
  tenth of the switch on a 0.5 uA sink holds gp one replica VSG below the rail. The switch then leaks
  about 5 uA backwards and conducts forward through its channel a few tens of millivolts above the
  rail, well before its body diode. A 1.35 pF capacitor, switched to vss with the replica, keeps the
  kick through the switch's gate-drain overlap small. In a scratch copy of the supervisor bench's
  passive runs at slow_cold this moved the passive rail from 1.51 V to 1.89 V.
  A three-point exponential fit read 1.71 V from a slow ramp that was at 0.89 V, so the supervisor
  bench holds the rail, releases it and reads where its slope is zero.

Pair limiter at a low rail
  MN3 and MN4 pass the opposite ac node to the pair's gates with their own gates at vrect, so the
  pair's gate stops a body-affected threshold below the rail, about 0.45 V on a 1.25 V rail at
  slow_cold, and the passive bridge was two body diodes in series (design review, DR19). A PMOS in
  parallel with each limiter, gated by en_hv, let the start-up run at slow_cold reach the trip at
  7.7 us, but the pair lost its gate again once en_hv rose, and the active rail reached only 1.64 V at
  16 us. Fix: the PMOS gate (limit) comes from a rail detector, a PMOS and an NMOS diode against a
  long NMOS followed by an inverter that trips near Vtn, so the limit acts only above about 1.95 V at
  typical, 2.35 V at ss and -20 C and 1.45 V at ff and 85 C (DC sweep of the detector). It draws
  1.6 uA at 3.3 V. Below 1 V of rail limit was first pumped up to the rail through the PMOS overlap
  from the ac nodes, which turned the PMOS off again and slowed the start from zero. A 4 um pull-down
  and 0.6 pF on limit hold it low.

Comparator arm latch
  Node al crept up on a 1 uA pull-up late in each half-cycle before the latch snapped (design review,
  DR26). Fix: an inverter on al drives a pull-up that snaps it high, with no static current. It did
  not remove the whole-circuit stop (see above).

Supply
------

HBT self-heating from the zero state
  At 85 C a start from the zero state stopped with "temperature limiting function received NaN",
  because the self-heating node of the npn13G2 stalls at zero current. Fix: selft=0 on every npn13G2,
  passed through the symbol's Nx attribute since its format has no other hook. The array dissipates
  microwatts.

Reference-valid detector loaded the string
  An npn collector against a weak pull-up saturated and drew base current from the string tap, which
  pulled vref 2.5% low at 85 C. Fix: a PMOS comparator of the tap against a diode-connected VBE.

vbg followed the rail during the ramp
  The bandgap amplifier's output sat at 0 V before vbn existed, so M0 was fully on, vbg rose to 2.3 V
  and ref_ok asserted. Fix: the amplifier holds its output at vrect until the bias is up.

Start-up holds stayed on at the top of the rail, cold
  The holds on the bandgap drive and on the pass gate were each let go by their own node, pulled down
  by a 1.25 uA copy of vbn against a 0.5/40 PMOS from the rail with its gate at vss. That PMOS carries
  1.15 uA at 3.3 V (tt) and 1.42 uA at ff, -20 C, so the two currents were nearly equal at the top of
  the rail. At 3.3 V and -20 C one of 30 mismatch samples at tt (sample 6) left the bandgap held off,
  with the node at 1.80 V, and several others sat near 1 V. With fast transistors and slow passives the
  node sat at 1.89 V in both blocks, and vreg never came up (reference bench, signoff sim, schematic).
  Fix: both holds take the bias cell's bias_ok as their gate, and their own release nodes are gone.
  bias_ok comes from a copy of twice the cell's current against a 0.5/100 NMOS, whose node sits 36 mV
  below the rail with fast transistors and slow passives at 3.3 V and -20 C. All 30 samples then
  raised pg. Outside CI, benches/supply_start.sp (1 ohm source, pg into a stdcell input) ran 134
  starts: 10 samples at 2.0 and 3.3 V, at -20, 27 and 85 C and at 10 uA and 1 mA, the three sign-off
  corners, and fast transistors with slow passives with 0.1, 1 and 50 us ramps and a dip to 0.8 V.
  133 reached their end with pg and ref_ok high, and only sample 7 left vreg more than 5% off (the
  listed vreg_mismatch). One run (3.3 V, -20 C, 1 mA, sample 3) stopped on a pg_comp edge after the
  supply was up, and is listed. The device count of both blocks fell, so every later mismatch draw moved
  (see "Mismatch draws follow the netlist order").

Bandgap temperature drift
  With R2/R1 = 10, vbg drifted by +0.6 mV/K. The npn13G2's VBE falls only about 1.3 mV/K at these
  current densities, so its zero-TC voltage is about 1.08 V rather than 1.2 V. Fix: a ratio of 7.5, with
  the string ratio setting vref to 0.6 V.

Bias leaker stayed on at 3.3 V
  The weak pull-down on the leaker's shut-off node (0.5/40, gate at vrect) beat the core's copy, so the
  bias drew 68 uA. Fix: 0.5/100, a doubled copy and a capacitor on the node. A weak leaker started the
  bias only at 1.30 V, and a 1/2 leaker now starts it between 1.0 and 1.14 V across corners.

Operating point of the AC benches
  The default 10 us pseudo-transient left the 400 pF unsettled (vreg 1.7 to 2.3 V with the gate at the
  rail), which gave wrong loop gains, and reltol 1e-4 broke convergence. Fix: a 300 us pseudo-transient,
  and the decks print nothing unless vreg or vbg lands in range.

pg hysteresis too large
  A 4/2 pair ran in moderate inversion (about 83 mV per e-fold), so the switched 4:1 device gave more
  than 100 mV of hysteresis and pg stayed high at fb 0.45 V. Fix: a 20/1 pair with a 52 um switched
  device, about 55 mV at a 2.0 to 2.5 V rail. Toward 3.3 V it nearly vanishes, because the switch's
  body is at the rail (listed).

Reference-valid threshold follows VBE
  The detector compared a tap of the vbg string with one diode-connected VBE, so its threshold fell with
  VBE, from about 98% of vbg at -20 C to 81% at 85 C. Fix: a detector whose threshold is two thirds of
  an independent VBE plus a PTAT drop, from a separate delta-VBE cell with its own start-up. It reads
  89.7% to 90.2% of vbg at -20 and 85 C at all three corners, and 85.4% to 93.7% over 30 mismatch
  samples at typical (reference bench, signoff sim, schematic).

Mismatch draws follow the netlist order
  With the reference-valid detector in bandgap_core, vreg_mismatch read 5.12% at typical (-20 C,
  sample 7) against 4.09% before. The kit draws mismatch per instance in netlist order, and the
  detector's 47 devices come before the regulator's. With bandgap_core moved last in both the old and
  the new circuit, the 60 vreg values were the same sample for sample (4.45% worst), so the detector
  itself does not move vreg. The order was kept, because choosing an order that passes would only pick
  draws. vreg's sigma of 16 to 19 mV puts the row at its 3 sigma, and the design review's DR7 fix
  (16 against 128 npn units, an amplifier offset under 10 mV) is the way back. Not fixed yet.

Bias start-up shown only on a ramp
  The start-up bench ramps the rail at 0.27 V/us, which can drive current through the cell's
  capacitances and start it without the leaker, so start-up on a steady rail was not shown. A second
  cell now starts from its zero-current state on a steady rail. The first try set .ic on a whole supply
  on that rail, but the supply's operating point falls back to a transient one, which drops .ic, and
  with uic the kit's MOS models solve their own charges at the first step, so the cell began already
  running (its NMOS gate line at 0.56 V at slow_cold, signoff sim). Fix: the released cell stands alone
  on its rail with its loads, where the operating point converges with the .ic held. bias_ok rose 0.03
  to 0.07 us after the release at the three corners (bias_start bench, signoff sim, schematic). With the
  leaker's device switched off in a local copy of the netlist, neither the ramp nor the release started
  the cell at tt or slow_cold.

Regulator phase margin at 1 mA
  The larger pg_comp input pair loaded fb and the string-tap pole cut the margin at 1 mA to 52 degrees.
  Fix: a 0.5 pF feed-forward capacitor from vreg to fb, back to 67 degrees (regulator_ac bench).

Rail clamp loop
  The first clamp compared the divided rail with vbg through a 30 ns filter, and vbg follows the rail
  above 100 kHz (up to 3.6 V/V at 3 MHz), so the loop's phase passed -180 degrees near 0.8 MHz with
  22 dB of gain, which a wrapped phase read as 100 degrees. Its divider was 0.47 Mohm of rppd (6.8 uA
  at 3.2 V), and a tail boost of 20 times the output latched. Fix: an 18 Mohm rhigh divider, a 27 kHz
  filter on vbg inside the clamp, gain from three mirrors, and the margin read from the continuous
  phase (clamp_ac bench: 74.7, 72.6 and 76.5 degrees, 0.54, 0.41 and 0.77 uA at 3.2 V).

Clamp reference precharge
  A PMOS precharge of the clamp's filtered reference had only vbg of gate drive, so through 11.7 Mohm
  the reference stayed 0.19 V low and the clamp sank 57 uA at 2.5 V. Fix: an NMOS pass device driven
  from an inverted ref_ok.

Steady operating point of the small-signal benches
  Newton fails on the closed regulator loop even from nodesets (a singular matrix in the rppd model),
  so regulator_ac, bandgap_ac and noise keep their 300 us pseudo-transient and then run 20 us more,
  and print their figures only if no state node moves by more than 0.1 mV. The drift was below 1 nV
  at typical.

Pseudo-transient stalled at slow_cold
  In the CI run of 8c28b9f the pseudo-transients of regulator_ac and noise (100 ns steps) and of
  bandgap_ac (50 ns) stopped at slow_cold with "Transient op failed, timestep too small", naming an
  npn13G2 unit, so the three phase margin rows had no value there. A replay of regulator_ac at
  slow_cold and 1 mA stopped the same way (signoff sim, schematic). Ramping the sources over 20 or
  50 us got through but left 2.8 and 9.8 mV of drift after 300 us, so the deck printed no margin.
  With 20 ns steps from the zero state, slow_cold regulator_ac gave 87.0 degrees at 1 mA with 0.25 nV
  of drift and 69.0 degrees at 10 uA, bandgap_ac 76.7 degrees and noise 174 uV (signoff sim,
  schematic). In the CI run of b7aad2d the same 20 ns step failed at tt instead, in regulator_ac at
  1 mA and in bandgap_ac, with the same message. The step of the pseudo-transient therefore only
  moves the failure between corners, and the rows stay listed until the benches have an operating
  point that does not hang on one step size.

Operating point of the small-signal benches from the supply state
  The pseudo-transient from the zero state hung at tt in regulator_ac at 1 mA and in bandgap_ac
  with 20 ns steps (7 and 13 minutes to the failure, signoff sim), while a plain transient of the
  whole supply from a rail step settles by 20 us and takes about 10 s. Fix: the supply_state bench
  (make supply_state) runs that rail step at 1 mA at slow_cold and tt, and benches/supply_state.inc
  gives its last point as .nodeset lines on the supply's own nets, with a block picked by vcore.
  The three benches now take Newton from those nodesets, with gmin and source stepping behind it and
  ngspice's fallback pseudo-transient turned off, so a point that none of them finds ends the run,
  and they check the drift of all 438 nets of the supply in the 20 us transient that follows.

  Newton is sensitive to the starting point. A typical block failed at slow_cold (ngspice fell back
  on its own short pseudo-transient and the drift was 1.4 to 4 mV), and a block from fast_hot failed
  at fast_hot, where the typical block converges, so fast_hot takes the typical block. Nodesets on
  the nets inside the kit's devices did not help. In the noise bench the lone rppd and NMOS check
  devices made Newton fail at slow_cold until they got their own nodesets.

  The figures below are from one run of each bench and row condition (signoff sim, schematic). The
  drift is the largest over all nets in 20 us.

  .. list-table::
     :header-rows: 1

     * - Bench, condition
       - tt
       - slow_cold
       - fast_hot
     * - regulator_ac, 10 uA: margin, f_unity, drift
       - 66.4 deg, 0.330 MHz, 8.7 uV
       - 69.0 deg, 0.319 MHz, 6.3 uV
       - 63.3 deg, 0.342 MHz, 1.3 uV
     * - regulator_ac, 0.1 mA
       - 72.8 deg, 1.069 MHz, 60 uV
       - 75.1 deg, 1.018 MHz, 44 uV
       - 69.9 deg, 1.128 MHz, 1.2 uV
     * - regulator_ac, 1 mA
       - 84.7 deg, 3.225 MHz, 2 nV
       - 86.6 deg, 2.863 MHz, 5 nV
       - 79.8 deg, 3.382 MHz, 1.2 uV
     * - bandgap_ac
       - 77.7 deg, 1.958 MHz, 2 nV
       - 76.8 deg, 1.659 MHz, 4 nV
       - 78.5 deg, 2.343 MHz, 1.2 uV
     * - noise, 1 mA (100 Hz to 100 kHz)
       - 182.6 uV
       - 170.4 uV
       - 195.8 uV

  At slow_cold, where the old pseudo-transient held, it gave 87.0 degrees and 2.876 MHz at 1 mA,
  75.07 degrees and 1.016 MHz at 0.1 mA and 174.3 uV of noise. At 1 mA both operating points agree
  within 0.4 uV on all 1706 nodes, including the devices' inner nodes, so the 0.4 degree and 0.5%
  differences there come from the analysis that follows the operating point and not from the point
  itself. The noise reads 2.3% lower with Newton, and the check devices read the same. That cause is
  not found yet. The 0.1 mA points drift by 44 and 60 uV in 20 us, the largest at ota_out, which is
  inside the 0.1 mV check but well above the other conditions.

Domain crossings
----------------

Undervoltage flag high at a 0.6 V rail
  The first detector used a gate-grounded PMOS pull-up, which was weaker below threshold than the
  detector NMOS with 0.4 V on its gate. Fix: an rppd load resistor keeps the detector node at the rail
  until the NMOS really turns on.

vcore_ok fell at full rail
  A gate-grounded pull-up (0.6 uA at 2.5 V) beat a 0.5/20 detector, so vcore_ok dropped with vcore at
  1.2 V. Fix: a pull-up mirrored from vbn and a detector of W/L 1/8.

vcore_ok rose with vcore at 0.48 V
  The mirrored pull-up had no headroom at a 0.9 V rail. Fix: vcore_ok is gated by en_hv.

Undervoltage fall trip too low
  A 0.34 pF filter on the sense node, with the rppd capacitance, made the trips lag the bench's ramp
  (falling trip 0.85 to 0.90 V). Fix: no filter capacitor, a 40 um hysteresis segment and a 200 um
  trim segment in the divider.

Undervoltage trip at slow_cold
  The detector trips on a threshold voltage, so its rising trip moves from 1.12 V at typical to
  1.27 V at slow_cold, while the passive rail at slow_cold reached only 1.17 V in the start-up run, so
  the chip never went active there (design review, DR14). The supervisor bench now prints the passive
  rail and the margin at a 2.0 V, 10 uA carrier. Its hold-and-release figure at slow_cold (1.335 V,
  margin 70 mV) disagrees with the start-up run and is not trusted yet. With the passive start of the
  bridge above, the same bench reads 1.890 V and a 625 mV margin at slow_cold, 1.807 V and 871 mV at
  fast_hot (signoff sim, schematic), and the start-up run at slow_cold now reaches the trip (en_hv at
  9.4 us, 7.7 us with the first version of the pair limiter).

Active rail at slow_cold after en_hv
  Once en_hv rises at slow_cold the rail should head for 2.0 V with about 4.6 us of time constant, but
  in the start-up runs it climbed only from 1.26 V to 1.64 V in 8 us with the first version of the pair
  limiter, and fell from 1.27 V to 1.24 V with the passive gate hold added (startup bench, signoff sim,
  schematic), so pg never rose. In the second run the servo had stopped with "timestep too small" at
  1.58 us, and the measured run used the deck's 0.3 V carrier instead of about 0.315 V, so the two
  runs differ in more than the circuit. A third run with the final bridge and the comparator without
  the gate hold (servo 0.315 V) reached the trip at 8.9 us and only 1.48 V at 16 us, so the hold is not
  what keeps the active rail down. The comparators and delays at code 0000 on a 1.3 V rail at ss and
  -20 C are the next suspects. The stopped servo is also open: the hold's NAND puts 70 um of gate on
  gd instead of 30 um, which changes the switch edges. Not fixed; listed.

Bench control language
  Vectors made with ``let`` before a ``tran`` belong to the plot that was current then, and are not
  found after it, so the recovery bench computes its dip times again after the run. In a ``.control`` block ``<`` and ``>`` are read as redirection and ``{vdd}`` is not substituted.
  The benches use ``lt`` and ``gt``, and read supply values from a source node or a ``.csparam``.

Crossings of the ranges
-----------------------

Each block's shortest bench ran once outside CI at four crossings of the specification's ranges
(``make crossings``, benches/offline.toml; schematic; the runs of the commit that added this table):
slow and cold at the top rail (ss, 3.3 V, -20 C, slow passives), fast and hot at the bottom rail (ff,
2.0 V, 85 C, fast passives), and passives against transistors (ss, 2.0 V, -20 C with fast passives,
and ff, 3.3 V, 85 C with slow passives). Each ran at the crossing's own rail with a 1 mA load.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - ss, 3.3 V, -20 C
     - ff, 2.0 V, 85 C
     - ss, fast passives
     - ff, slow passives
   * - trim (range, largest step)
     - 8.52 ns, **0.61 ns**
     - **4.62 ns**, 0.36 ns
     - **5.37 ns**, 0.40 ns
     - 7.83 ns, **0.57 ns**
   * - latch (boundary)
     - **+0.98 ns**
     - **-0.34 ns**
     - -0.12 ns
     - +0.22 ns
   * - bias_start (ramp, steady release)
     - 1, **no bias_ok on the steady rail**
     - 1, 1
     - 1, 1
     - 1, 1
   * - supervisor (rising trip, passive rail)
     - **stopped at 0.53 us** ("timestep too small")
     - 0.94 V, 2.87 V
     - 1.27 V, 2.99 V
     - **stopped at 0.61 us**
   * - reference (vreg error)
     - 0.34%
     - 0.09%
     - 1.28%
     - 1.08%
   * - regulator_ac (phase margin)
     - 88.8 deg
     - 79.2 deg
     - **operating point failed**
     - 85.8 deg
   * - bandgap_ac (phase margin)
     - 78.4 deg
     - 77.1 deg
     - **operating point failed**
     - 78.4 deg
   * - clamp_ac (leak at 3.2 V, rail at 2.5 mA, margin)
     - 0.41 uA, 3.26 V, 72.6 deg
     - 0.77 uA, 3.28 V, 77.6 deg
     - **21.9 uA**, 3.23 V, 74.9 deg
     - **operating point failed**
   * - pg_dip (held, clocked load, fall)
     - 1, 1, 158 ns
     - 1, 1, 118 ns
     - 1, 1, 129 ns
     - 1, 1, 148 ns

Bold entries miss a row or did not run to their end. The trim steps follow the MIM capacitors and the
rail, so the ladder that holds at the three sign-off corners leaves the range and the step at the
crossings. The latch's injection balance moves with the rail. The clamp's divider and threshold follow
the resistor corner. None of these is mended in this step, and each is listed in the open items.

Layout of rect_delay
--------------------

The delay line is drawn by layout/rect_delay.tcl, which ``make layout`` runs through Magic to write
build/gds/rect_delay.gds, and its drawn checks run in signoff/rect_delay.toml. The PMOS and NMOS
devices sit in two rows on either side of a metal4 channel with one track a net. NMOS terminals reach
their tracks on metal3 and PMOS terminals on metal5, so the rows never compete for a column. The
ramp sources (MP3 to MP10 around their reference MP2) and the ladder switches have a dummy at each
end. The MIM units of a bit share one bottom plate, and the four groups sit below their switches
under one topmetal1 sheet for ramp. The substrate ring and a tap strip under the NMOS row are vss,
and the strip above the PMOS row is vctl. The snapshot below is written by ``make layout_png``.
Figures in this section come from the extracted layout unless they say otherwise.

.. image:: rect_delay_layout.png
   :width: 100%

Gate pads of the generated devices
  The first drawn layout had 258 Metal2 spacing errors (M2.b) and 33, 106 and 106 minimum-area
  errors on Metal2, Metal3 and Metal4 (M2.d, M3.d, M4.d) in the kit's KLayout deck. Magic's device
  generator widens the Metal2 gate pad of an L = 0.5 um device to 0.88 um, which leaves it 0.15 um
  from the drain and source pads, and our via pads of 0.2 by 0.3 um were under the 0.144 um2 minimum.
  Fix: the devices are generated with viagate 0, each gate gets its own via1 on a 0.3 um Metal1
  patch, and every via pad is 0.2 by 0.75 um along its own column.

Tie enclosure in the PMOS well
  The tap strip ended 0.6 um inside the NWell, against the 0.62 um that NW.e1 asks for a tie inside
  ThickGateOx. Fix: the strip stops 0.8 um short of the well's ends, and the well reaches 0.82 um
  past its top.

Stale cells in Magic
  A second run of the script gave an Activ notch (Act.b) along the whole tap strip. Magic's ``load``
  found the previous run's rect_delay.mag in its working folder and painted the new layout over the
  old one, whose strip was 0.2 um longer. Fix: the script empties build/gds/mag before it loads the
  cell.

Coupled bottom plates
  The first layout ran b0 to b3 and ramp as neighbouring metal4 tracks under a row of 15 capacitors,
  about 80 um long. The extracted netlist had 33 to 37 fF between neighbouring tracks, against about
  20 fF a unit, and the trim bench gave a largest step of 1.34 ns at tt. With the units grouped by bit
  but the plates still fed from channel tracks, the step was 0.53 to 0.60 ns, because the fixed wiring
  of each b net (4 to 8 fF to vss) takes a larger share of a small bit's capacitance when its switch
  is off. Fix: each switch gathers its drains on a metal3 bar under it and drops straight onto its own
  group's plate, with the switches spaced to stand over their groups. The b nets now carry 2.6, 3.9,
  5.9 and 9.4 fF of wiring, close to their weights.

Fixed delay after extraction
  The extracted delay line keeps the ladder's range and steps but is about 4.6 ns slower at every
  code. The wiring adds 58 fF to ramp, against the 15 fF estimate it replaces, and 20 fF to rampf,
  which had none, besides smaller loads on fd, dn and inb. The fixed stage is not shortened here, so
  the typical optimum moves towards code 0 on the extracted view. The table compares the trim bench
  on both views (``signoff sim signoff/rect_delay.toml trim --corner C``, which takes the extracted
  netlist, and the same with ``--schematic``). The schematic rows at slow_cold and fast_hot were run
  without the estimated wire loads, which shift the delay by 0.37 ns at tt and leave the range and
  the steps alone.

.. list-table::
   :header-rows: 1

   * - Corner, view
     - Delay at code 0
     - Range
     - Largest step
     - Monotonic
   * - tt, schematic with wire estimates
     - 6.12 ns
     - 6.31 ns
     - 0.465 ns
     - yes
   * - tt, schematic without them
     - 5.75 ns
     - 6.32 ns
     - 0.465 ns
     - yes
   * - tt, extracted
     - 10.76 ns
     - 6.70 ns
     - 0.481 ns
     - yes
   * - slow_cold, schematic without wire estimates
     - 5.17 ns
     - 6.57 ns
     - 0.482 ns
     - yes
   * - slow_cold, extracted
     - 9.92 ns
     - 7.00 ns
     - **0.504 ns**
     - yes
   * - fast_hot, schematic without wire estimates
     - 6.99 ns
     - 6.41 ns
     - 0.470 ns
     - yes
   * - fast_hot, extracted
     - 12.87 ns
     - 6.83 ns
     - 0.490 ns
     - yes

The unit step is about 10% larger on the extracted view, which takes the largest step at slow_cold
just past its 0.5 ns limit. It is listed in the open items.

Whole circuit on the extracted delay lines
  Once outrect.toml names the layout, every bench simulates both delay lines from the extracted
  netlist. The held-rail benches first stopped on an ``.ic`` syntax error, because benches/running.inc
  set the inner nodes of the schematic's MIM instances (xdelaya.xc1.1), which the renumbered extracted
  devices do not have. Fix: make_running.py leaves the delay lines' device nodes out, and running.inc
  lost those 30 terms. The system run at tt then froze code 0 in its first search (done at 15.5 us),
  as the 4.6 ns of extra fixed delay predicts, and stopped with "timestep too small" on a bandgap
  npn13G2 at 17.65 us (``signoff sim signoff/outrect.toml system --corner tt``, extracted delay
  lines, run without the step cap that the whole-circuit benches now use). The fixed stage has to lose
  about that much delay, but that is not the whole repair, because the rectifier also fails with the
  drawn comparator (see the layout of rect_comparator). outrect.toml therefore does not name the
  layout, and the whole circuit is judged with the schematic delay line. The drawn line is judged in
  signoff/rect_delay.toml, and the gap is listed in the open items.

Start-up stopped on a clock edge
  In the CI run of 8c28b9f the start-up runs from the zero state at tt and slow_cold stopped with
  "timestep too small" at 3.875 us, naming the supply meter's branch, while vreg was still near 0 V.
  That instant is a rising edge of the bench clock, which drives the unpowered input buffer of the
  logic. A replay at tt stopped at the same time (signoff sim, schematic). The passive-start changes
  without the step cap had reached their end (pg at 11.93 us at tt), so the stop comes with the two
  together. With the restored arm edge the CI run of b7aad2d stopped at the same 3.875 us at tt and
  slow_cold, although the analog states of the two corners differ there, so the bench clock's edge
  (a breakpoint of the transient) is the suspect rather than the circuit. A replay at slow_cold
  without the servo, every node saved from 3.7 us (signoff sim, schematic), stopped at the same time
  with the step at 2.5e-22 s, the rail at 0.87 V, vreg at 0 V and the bandgap's start-up node crossing
  zero. Shifting the clock by 50 ps moved the stop by exactly 50 ps, and a 1 ps minbreak left it where
  it was. Fix: the bench clock is a trapezoid of time with the same 0.5 ns edges and no breakpoints.
  The same replay then ran through, and in the CI run of 1ed36e0 every start-up run reached its end
  (pg at 11.89 us at tt and 7.27 us at fast_hot, none within the 16 us at slow_cold).

Start at slow_cold settles near 1.5 V
  With the clock-edge stop gone, the start-up run at slow_cold reached its end without pg (CI run of
  1ed36e0). The same run stretched to 24 us (signoff sim, schematic) shows why. en_hv rises at
  7.25 us with 1.22 V of rail, and the rail then climbs to 1.37 V at 10 us and 1.50 V at 16 us and
  stays there, while the control supply draws about 105 uA and the supply 50 to 180 uA. The carrier is
  the one that holds 2.0 V at 10 uA on the calibrated chip, and the likely cause is code 0, which the
  logic holds until pg, turning the switches off early enough that the rail settles near 1.5 V. A run
  at another start code has not been made to show it. At that rail the
  bandgap and the LDO take until about 20 us to bring vreg to 1.10 V, pg rises at 20.5 us, against 15,
  and vreg stays at 1.15 V at 24 us for want of headroom. Not fixed yet. A start code nearer the
  middle of the range, or a supply that regulates from a lower rail, are the two ways to try next.

Efficiency at fast_hot after the passive-start changes
  The efficiency bench at fast_hot gave 75.5% at code 15 before the passive-start changes were merged
  and 64.8% at code 15 (71.8% at code 14) after them, in the CI run of 8c28b9f (schematic). The gate
  hold, the NAND ahead of MP23 and the pair limiter's detector are the changed parts. With the
  restored arm edge the CI run of b7aad2d gave 68.9% at code 15 (72.1% at code 14). Its loss split
  puts the difference in the control supply, 890 uW against 608 uW before the merge, while each PMOS
  switch lost 127 against 116 uW. At tt and slow_cold the control supply took 658 and 469 uW (76.6%
  and 75.9%). The extra 110 uA or so that vctl draws at fast_hot is not traced yet, and the row is
  listed. The CI run of 1ed36e0, with the servo outside CI and the clock without breakpoints, gave
  69.0% at code 15 and 3.43 points more at code 14.

Layout of rect_comparator
-------------------------

The comparator is drawn by layout/rect_comparator.tcl on the same row helpers, and signoff/rect_delay.toml
checks it beside the delay line, since the trim bench loads each line with its comparator. The input
device MP1 is split into two halves in two vrect wells, one on each side of the well that holds MP2
between the two halves of MP3, and each well has a dummy at its outer end, so MP1 shares a centroid with
MP2 and MP3. A substrate-tie ring surrounds the three input wells, with a tie column between each pair,
because the drains in the ac well can pass the rail. The mirror MP4 to MP7 and the vbn units sit between
dummies, and C1 and C2 stand below the NMOS row. Every port is labelled on metal4. The cell is 12619 um2
with 696 fF of extracted wiring, and its largest coupling is 11.9 fF from ac to cg, about 8% of C1,
where the cg stubs cross the ac track (signoff run of signoff/rect_delay.toml, extracted).

.. image:: rect_comparator_layout.png
   :width: 100%

Floating input well of rect_comparator
  The first comparator layout failed LVS with MP1B and its dummy on an NWell of their own, apart
  from vrect. The island's tie stood past its last device, and the vrect track was drawn only as far
  as the device terminals on it, so the tie's metal5 drop landed beside the track. Fix: the well and
  substrate ties widen their nets' track spans like any other terminal.

Drawn comparator fails in the rectifier
  Runs of the rect_core bench outside CI at typical (code 8, rail preset at 2.5 V and released, its
  servo on the carrier, extracted netlists of the layout scripts, capacitance only) hold the rail with the
  schematic core, with the drawn bridge alone and with the drawn delay line alone. With the drawn
  comparator the rail falls at every carrier amplitude tried, the switches turn on late, and over the
  window the cell returns energy to the coil. With the comparator's couplings between its own signal
  nets taken out of its extracted netlist, and those to vss, vctl and vrect kept, the core holds its
  rail as the schematic does. Taking out only the ac to cg coupling does not help, and taking out only
  those of the arm and latch path, or only those of the driver path, helps in part, so the fault is
  the coupling among the comparator's signal nets as drawn rather than one crossing. The whole circuit
  on the drawn core at typical fails the same way. From a zero start the rail charges passively until
  en_hv rises, stops once the comparators switch actively, and pg never rises. On a rail held at
  2.5 V with 1 mA the switches turn off well after their current reverses at every code, so the
  rectifier takes more from its rail than it gives. Not fixed yet. The comparator's signal nets have
  to be drawn apart or shielded and the cell extracted again, and until then signoff/outrect.toml keeps
  the schematic core.


Layout of rect_bridge
---------------------

The bridge is drawn by layout/rect_bridge.tcl with the row and channel helpers of layout/rows.tcl,
and its drawn checks run in signoff/rect_bridge.toml. Each switch is four units of 10 um fingers,
and the units of the two switches alternate ABBAABBA in one row, so MP1 and MP2 share a centroid, as
do MN1 and MN2 in the row below. Over each row three bands of 2.9 um, stacked on metal3 to metal5,
take ac1, the common terminal (vrect or vss) and ac2 straight off the finger stripes. The ac bands
meet on 2.4 um metal4 bars, ac1 on the left side of the block and ac2 just right of the switch rows,
where the two are labelled. The PMOS row sits in its own well inside an n+ ring at vrect, and the p+
substrate ring at vss runs round the whole block with strips between the rows, because a PMOS drain
that passes the rail is the emitter of a vertical PNP. MP3 and MP4, whose sources are the ac nodes,
get an n+ ring of their own in the small PMOS row's well. The gate limiters, the rail sense and the
limit switch face a channel below the pair, and the limit capacitor stands beside the switch rows,
clear of the ac straps. The snapshot is written by ``make layout_png``.

.. image:: rect_bridge_layout.png
   :width: 100%

The on-resistance row drives each switch in turn with its gate pulled to vss through 100 ohm and its
ac node pushing about 13 mA into the reservoir through 50 ohm (``signoff run signoff/rect_bridge.toml``).
The limit of 25 ohm is the PMOS conduction share of the loss budget at 2.5 V and 1 mA, 170 uW at
2.6 mA rms. The extraction is capacitance only, so the straps' resistance is not in the figure (see
the entry below), and the two views agree to 0.01 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch resistance, extracted
     - Switch resistance, schematic
   * - tt
     - 14.46 ohm
     - 14.46 ohm
   * - slow_cold
     - 18.42 ohm
     - 18.42 ohm
   * - fast_hot
     - 11.27 ohm
     - 11.27 ohm

The block is 9101 um2, and its wiring adds 923 fF in place of the 900 fF of wire estimates that the
schematic carries for simulation (the LVS view leaves them out). Each ac node carries about 102 fF to
vss and 119 fF to vrect, against the 200 fF estimate of each.

Contacts where a ring strip meets a side
  The first drawn bridge had four Cnt.b errors at the bottom corners of the substrate ring, with
  contacts 0.175 um apart. Magic splits the contact regions of a strip and a side where they touch and
  fills each piece on its own, so the end contacts of the two arrays can come closer than 0.18 um,
  depending on the ring's height. Fix: the script clears the contacts from a 0.4 um stretch of each
  strip where it meets a side, and paints back the diffusion and metal1 there. The n+ rings get the
  same treatment.

Strap resistance
  The first drawn bridge ran its bands on metal3 alone. A one-off extraction with wire resistance
  (the configuration copied with parasitics = "rc", ``signoff sim ... bridge --corner tt``) gave
  17.65 ohm at tt against 14.46 ohm from the capacitance-only view, so the straps and the generated
  stripes added about 3.2 ohm, or 22% of the switch's conduction loss. Fix: every band is doubled on
  metal4 and, over its own row, on metal5, and the ac2 bar moved next to the rows. The same
  extraction of the final layout gives 15.55 ohm. Sign-off keeps the capacitance-only extraction, so
  the row's figure leaves out those 1.1 ohm.

Unequal ac wiring
  With the bands in the order ac1, ac2, common and the ac2 bar past the capacitor, ac2 carried 120 fF
  to vss against 72.6 fF on ac1, and 116 fF to vrect against 90.7 fF, because its middle band lay
  next to the common band and its straps ran under the capacitor's bottom plate. Fix: the common band
  sits between the two ac bands, and the capacitor stands right of the ac2 bar. The two nodes now
  differ by 2 fF, and the coupling between them fell from 79.5 to 23.9 fF.
