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

npn13G2 stopped the whole-circuit runs
  With trapezoidal integration at reltol 1e-3 the system run stopped at 18.5 us ("timestep too small",
  trouble with an npn13G2 unit of the bandgap's 8-unit side), during the recovery after the dip, and at
  slow_cold at 5.4 us. Gear at reltol 1e-3 stopped on the same device at 0.9 us of the start-up servo,
  with or without 50 Newton iterations a step. Gear at reltol 1e-4 passed but is 1.9 times slower.
  Fix: trapezoidal at reltol 1e-3 with itl4=50, which passed the same 1.6 us start that gear failed.
  Whether it carries every corner is read from the sign-off run; a run that still stops is listed.

Efficiency bench not measured
  In the CI run the forced-code runs at typical stopped on the bandgap's npn13G2 (above), so the
  efficiency rows have no figure yet. An earlier trapezoidal run without itl4 measured 73.7% at the
  calibrated code 13 and 77.5% and 77.1% at codes 12 and 14. Both neighbours better by almost 4 points
  is not the shape of a search error, so the calibrated and forced runs (different hold and
  measurement times) are suspected of measuring different states. Not fixed yet.

Carrier dip too short to drop pg
  The plan's bench dip of 2 us at 30% amplitude can't drop pg with the 1 mA load of the system bench.
  At 30% the open-circuit tank voltage (about 1.2 V peak) is below the rail, so the rail only
  discharges, by at most I t / C = 1.35 mA x 2 us / 4.7 nF = 0.57 V, to about 1.9 V, where the LDO still
  regulates. pg falls only once the rail is near 1.2 V, which takes about 4.5 us. Fix: the system bench
  dips for 4.5 us at 30%, so the rerun after a pg fall (DR2) is really exercised.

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
  and ref_ok asserted. Fix: the amplifier holds its output at vrect until vbn is up.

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
  device, about 55 mV.

Reference-valid threshold follows VBE
  The detector compares a tap of the vbg string with one diode-connected VBE, so its threshold falls
  with VBE, from about 98% of vbg at -20 C to 81% at 85 C by the design review's arithmetic (not
  simulated). A part with a legal but low vbg would never raise ref_ok or pg when cold. A detector
  whose threshold is two thirds of an independent VBE plus a PTAT drop, from a separate delta-VBE cell
  with its own start-up, read 89.8% to 90.2% of vbg from -20 C to 85 C on the reference bench at
  typical (signoff sim, schematic). With it in the chip, though, the system bench's servo at typical
  stopped at 0.95 us with "timestep too small" on the bandgap's npn13G2, a stop that Tool notes for
  Outrect (ngspice) trace to the comparators' slow arm latch. With the detector, vreg_mismatch also read
  5.12% at tt and 5.37% at fast_hot against 4.09% before, with vbg's spread unchanged, which points to
  shifted mismatch draws of the later devices (not tested). Not fixed yet; the detector waits for that
  stop's fix.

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
  The detector trips on a threshold voltage, so its rising trip moves from 1.13 V at typical to
  1.27 V at slow_cold (supervisor bench). That is above the 1.1 to 1.2 V at which active rectification
  must start and close to the passive rail at slow_cold. Not fixed yet; it is listed with the corners.

Bench control language
  In a ``.control`` block ``<`` and ``>`` are read as redirection and ``{vdd}`` is not substituted.
  The benches use ``lt`` and ``gt``, and read supply values from a source node or a ``.csparam``.
