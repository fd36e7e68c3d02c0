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

ngspice control language
  ``source`` of a command file loads it as a new circuit and drops the bench, and ``$&vector[index]``
  is not expanded. Shared control steps are therefore ``.include`` fragments with their own
  ``.control`` block, and indexed values go through a plain vector first.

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
