# Outrect

Outrect is the power front end of a wearable patch chip that is powered over a 10 MHz inductive link, on IHP SG13G2. An active full-wave rectifier turns the coil voltage into a 2.0 to 3.3 V rail (vrect). A bandgap-referenced LDO makes a 1.2 V rail (vreg) for sg13g2_stdcell logic, with taps at 0.4 V and 0.2 V and a power-good flag (pg). At start-up a successive-approximation search tunes the rectifier's switch turn-off to the current zero crossing and freezes a 4-bit code. Every analog device is sg13_hv.

```
 coil ── ac1/ac2 ─┬─ rect_bridge ── vrect ─┬─ supervisor ── en_hv, vcore_ok
                  │   gp1 gp2  ▲           ├─ bias ── bandgap_amp + bandgap_core ── vref 0.6, vpg 0.55, ref_ok
                  ├─ rect_comparator x2 ◄── rect_delay x2 ◄── level_up x4 ◄── code[3:0]
                  └─ rect_latch ── level_down ── early           reg_ota ── reg_buffer ── reg_power ── vreg, v0p4, v0p2
                                                                  fb 0.6 ── pg_comp ── level_down ── pg
                         cal_logic (SystemVerilog SAR on vreg) ◄── clk, pg, early ──► code[3:0], done
```

## Results

Every leaf is a transistor schematic. The rectifier core is also drawn and extracted: rect_bridge is checked on its own (signoff/rect_bridge.toml, with its switch on-resistance row), and rect_delay with rect_comparator (signoff/rect_delay.toml, with the trim rows). The whole-circuit rows below run on the schematics with their estimated wire loads, because the drawn core fails in the whole circuit. With the drawn comparator the rectifier at typical draws more from its rail than it delivers, because of the coupling between the comparator's own signal nets as drawn, so the rail is not held and the start does not reach pg (design notes). The schematic figures therefore do not describe the drawn core. Two faults are planted: a feedback-string fault that the reference bench catches, and a drawing fault in the bridge that LVS catches. The Python model, the logic's own benches and flow, the datasheet and the model and logic faults come later. Rows that are not met are listed, with their reasons, in signoff/pending.

The figures come from one CI run (`.ci/run` on a clean clone with an empty HOME) of commit 0666cce, which took about 105 minutes on the machine of the current change; signoff/outrect.toml ended SIGNOFF FAIL on items that signoff/pending now lists, signoff/rect_delay.toml SIGNOFF OPEN, signoff/rect_bridge.toml and signoff/crossings.toml SIGNOFF PASS. In that run four whole-circuit runs stopped with "timestep too small" (fast_hot system and recovery, typical droop and release), most likely because of the KLU solver with the larger step cap (design notes), so their rows have no value there and are listed. Whole-circuit and block figures are schematic figures, and the drawn blocks' figures (trim rows of signoff/rect_delay.toml, the bridge's on-resistance) are extracted, at the three corners of the specification (tt 2.5 V 27 C, slow_cold ss 2.0 V -20 C, fast_hot ff 3.3 V 85 C) unless a row sets its own rail. No whole-circuit figure is taken from a run that stopped. A later clean-clone CI run of 4d526e0, whose changes after 0666cce are in documents, comments and signoff/pending only, gave the same figures and stops in about 91 minutes, and ended SIGNOFF OPEN for signoff/outrect.toml and signoff/rect_delay.toml and SIGNOFF PASS for the other two; a clean-clone CI run of 8708627, again with changes in documents, comments and signoff/pending only, gave the same figures, stops and last lines in about 111 minutes.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Whole circuit works (function_ok) | 1 | 1 | 1 | stopped at 13.6 us | open at fast_hot |
| Quiescent current, load excluded, at the two meters | 360 uA | 361.3 uA | | | open |
| Power-good after onset, 2.0 V, 10 uA | 15 us | 12.55 us | no pg in 16 us | 9.00 us | open at slow_cold |
| Passive rail before en_hv, 2.0 V, 10 uA (project) | 1.55 V | | | worst 1.804 V | met at every corner (1.804 to 1.889 V) |
| Trip margin under the passive rail (project) | 50 mV | | worst 624 mV | | met at every corner |
| Rectifier efficiency, 2.5 V, 1 mA | 70% | 76.06% | 77.49% | no value (done late) | open at fast_hot |
| Better neighbour's gain | 1 point | -0.11 | 0.13 | no value | open at fast_hot |
| Frozen code at start-up (project, 1 to 14) | | 8 | 0 | stopped | open |
| Turn-off error of the frozen code (project) | 0.5 ns | -6.76 ns | +4.04 ns | stopped | open |
| Gate stress, onset to end (project) | 3.3 V | 2.79 V | 2.65 V | stopped | open at fast_hot |
| Droop, 0.1 to 1 mA step | 150 mV | stopped at 3.37 us | 153.5 mV | 142.8 mV | open at tt and slow_cold |
| Recalibration after the dip (project) | 1 | 0 | 0 | stopped | open |
| Rail after a 1 mA to 10 uA release (project) | 3.3 V | stopped at 0.30 us | 3.03 V | 3.61 V | open at tt and fast_hot |
| vreg error, untrimmed, 12 conditions | 5% | | worst 1.10% | | met |
| vreg error, 30 mismatch samples at -20 and 85 C | 5% | 5.59% | | | open |
| vreg error, 30 mismatch samples at 3.3 V and -20 C (project) | 5% | 5.58% | | | open |
| pg high, 30 mismatch samples at 3.3 V and -20 C (project) | 1 | 30 of 30 | | | met |
| Supply start, fast transistors and slow passives, 3.3 V, -20 C (project, signoff/crossings.toml) | pg, 5% | pg | | | met |
| Regulator phase margin, 10 uA to 1 mA | 45 deg | | | worst 63.3 deg | met |
| Bandgap phase margin | 45 deg | | worst 76.7 deg | | met |
| Rail clamp phase margin | 45 deg | 76.5 deg | no value | 74.7 deg | open at slow_cold |
| Clamp current at 3.2 V (project) | 1 uA | | | worst 0.77 uA | met |
| Latch boundary (project) | 0.25 ns | | | worst +0.21 ns | met |
| Trim range / largest step, schematic (project) | 6 ns / 0.5 ns | worst 6.32 ns | worst 0.482 ns | | met |
| Trim range / largest step, extracted delay line and comparator (project) | 6 ns / 0.5 ns | worst 6.73 ns | 0.5065 ns | | step open at slow_cold |
| Switch on-resistance, extracted bridge (project) | 25 ohm | 14.46 ohm | 18.42 ohm | 11.27 ohm | met |
| Search through the stdcell interface (cosim) | code 11 | 11 | | | met |

The signoff table of the same run (build/signoff/outrect/spec/table.md) holds every row with its worst case, including the mismatch samples.

## How it works

At carrier onset every node is at zero. The PMOS switches and the cross-coupled NMOS pair rectify passively and charge the reservoir. While en_hv is low each comparator's driver lets go of its switch gate, and a small replica holds the gate just under threshold, so the switch conducts through its channel as soon as its ac node rises above the rail and leaks only a few microamperes backwards. The pair's gate limiters act only above about 2 V of rail, so the pair gets the full swing of the opposite ac node at a low rail. Near 1.0 V of rail the bias cell's leaker starts the beta multiplier, and near 1.1 V the vrect-domain supervisor raises en_hv from its undervoltage detector and the bias-valid flag. The comparators then switch actively with code 0000, the earliest turn-off, because the shifters that carry the code from the 1.2 V domain are held low until vcore is present. The bandgap, the LDO and pg come up from the rail. Until the bias cell raises bias_ok, the bandgap amplifier holds its drive and the regulator's buffer holds the pass gate at the rail, so neither vbg nor vreg follows the rising rail. bias_ok rises when a copy of twice the cell's current beats a long, weak pull-down, whose node then sits within about 40 mV of the rail even with fast transistors and slow passives at 3.3 V and -20 C, so the holds let go with a wide margin.

pg releases the calibration logic. It first waits 24 carrier cycles, so the tank has rung up and the rail has moved most of the way to its settled value. The SAR then starts at 1000 and, for each bit, waits two carrier cycles and votes over nine cycles of the latch's early/late result (five or more early keep the bit). After bit 0 the code freezes and done rises, about 7.0 us after pg. A falling pg resets the search to 0000 with the rectifier still active, and the search runs again when pg returns.

Each comparator turns its switch on when ac rises above vrect and off a little ahead of the current zero crossing. The delay line then adds a fixed stage, whose delay grows with the rail and with process speed as the comparator's need does, and a coded ladder of about 0.4 ns a step, so code 0 still conducts for most of the window and the typical optimum lies near code 8. The latch samples ac1 against vrect a short, fixed time after side A's gate crossing, auto-zeroed during conduction, and holds its result to the next cycle.

The rail has no upper bound from the link, so rail_clamp, an NMOS shunt under a low-gain stage of the divided rail against a filtered vbg, holds it under 3.3 V when the load falls. It is enabled by ref_ok and draws under 1 uA below 3.2 V. ref_ok itself trips near 90% of vbg at every temperature, from a separate delta-VBE cell with a PTAT drop. pg_comp reads fb through a 0.3 us filter, so a burst of logic current on vreg does not drop pg.

| Port | Direction | Domain | Function |
|---|---|---|---|
| ac1, ac2 | in | coil | receive coil terminals |
| vrect | out | 2.0 to 3.3 V | rectified rail, 4.7 nF reservoir off chip |
| vreg | out | 1.2 V | regulated rail for sg13g2_stdcell logic, 400 pF on chip |
| v0p4, v0p2 | out | analog | taps of the regulator's divider |
| pg | out | 1.2 V | power-good, rises at fb 0.55 V and falls at 0.50 V with the rail at 2.0 to 2.5 V. Toward 3.3 V the hysteresis nearly vanishes, because the hysteresis switch's body is at the rail, so pg falls with fb just under 0.55 V and a load step that pulls vreg about 0.1 V low can drop pg and rerun the search (supply_start bench, outside CI, tt, 3.3 V, -20 C, schematic: pg fell with fb at 0.544 V and vreg at 1.074 V). On a rail collapsing below 2.0 V pg falls later, with vreg already under 1.0 V |
| clk | in | 1.2 V | 10 MHz, locked to the carrier |
| code[3:0] | out | 1.2 V | frozen turn-off code |
| done | out | 1.2 V | calibration finished |
| vss | | | ground and substrate |

## Using it

Two commands cover the work:

| Command | What it does |
|---|---|
| `make system` | builds the netlists and the logic's cosim library, then runs the whole circuit at typical (`signoff sim signoff/outrect.toml system --corner tt`) |
| `make test` | runs the measurement tests (pytest) and then `signoff run` on signoff/outrect.toml, signoff/rect_delay.toml, signoff/rect_bridge.toml and signoff/crossings.toml |

`make` alone builds the leaf netlists from the xschem schematics into build/spice, the drawn layouts into build/gds (layout/rect_bridge.tcl, rect_comparator.tcl and rect_delay.tcl through Magic, on the shared row helpers of layout/rows.tcl), their LVS netlists without the wire estimates into build/lvs, and the Verilator model of cal_logic into build/cosim. signoff/rect_delay.toml and signoff/rect_bridge.toml check the drawn blocks (DRC, LVS, extraction) and run their benches on the extracted netlists (`signoff extract signoff/rect_delay.toml rect_delay` writes one to build/extracted). The whole-circuit benches of signoff/outrect.toml use the schematics, because the rectifier fails with the drawn comparator, whose own signal nets couple as drawn. The drawn delay line is also about 4.6 ns slower at every code, but shortening its fixed stage is not the whole repair (design notes). `make running` writes the running state and the servo amplitudes of the whole-circuit benches, and must follow any change to a schematic or a bench fragment. A single bench at one corner runs with `signoff sim signoff/outrect.toml BENCH --corner tt`.

The project needs the sign-off tool `signoff`, which judges every row of the specification from the benches' printed figures. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason, and that list is printed by CI. It also needs ngspice 45 with its XSPICE code models, xschem, Verilator, Icarus Verilog, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Python packages of requirements.txt and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and the xschemrc |
| spice | rectifier.spice, supply.spice, cal_io.spice and outrect.spice above the leaves |
| rtl | cal_logic.sv, its cosim wrapper and the Verilator build |
| benches | ngspice decks, the shared link, the running state and the servo amplitudes with their generators |
| outrect | Python measurement code |
| layout | Magic script of each drawn block, KLayout snapshot script |
| signoff | outrect.toml, rect_delay.toml and rect_bridge.toml (drawn checks of the rectifier core), crossings.toml (crossing cases of the ranges kept as rows), the copied limits, pending |
| doc | design review table, design notes, layout snapshot |
| tests | pytest, with its own waveforms in tests/cases |

## Benches

Every bench is a plain ngspice deck run through signoff, except efficiency, which is a command (benches/efficiency.py) that runs one deck (benches/efficiency.sp) and measures its three windows with outrect/measure.py. The whole-circuit benches (system, startup, droop, efficiency) drive the chip through the bench link of benches/link.inc: a 10 MHz carrier behind 5 ohm, a 1 uH coil with 3.14 ohm (Q of 20), a 250 pF tuning capacitor across ac1 and ac2, a 4.7 nF reservoir with 0.1 ohm of ESR, and a 10 MHz clock through 50 ohm with 0.5 ns edges. Each runs at a fixed carrier amplitude, the one that holds its rail and load by itself, which the servo bench (benches/servo.sp) finds from the running state and `make running` writes into benches/amplitude.inc for each sign-off corner, rail and load. Each run prints it as amp_v, and a test fails when a netlist or bench has changed since the amplitudes were written.

Times are wall minutes of each run in the CI run of 0666cce on the machine of the current change, with eight runs sharing eight cores, and the carrier cycles of each run in brackets; a run that stopped is left out. The servo that finds each run's carrier amplitude runs outside CI (`make running`), so no run repeats it. Every whole-circuit transient uses KLU and caps its step at 0.3 ns, 0.2 ns at fast_hot (benches/solver.inc, design notes), so a cycle takes 9 to 16 s of wall time, and the whole run took about 105 minutes, against the 60 minutes that CI is held to (listed under ci/time in signoff/pending).

| Bench | What it does | Rows | Minutes a run | Seconds a carrier cycle |
|---|---|---|---|---|
| system | carrier onset from the zero state at 1 mA, start-up, wait, search and freeze, 20 measured cycles | function_typical, function, quiescent, gate_stress, code_centred, toff_error | 35 to 37 | 10.6 to 11.2 (200) |
| recovery | rail held from the running state, a dip sized for the corner, pg fall and rerun | recalibration, active_rerun, code_settled | 38 to 42 | 10.2 to 10.4 (227 to 272) |
| release | running state, load 1 mA to 10 uA with 1 us edges | release_rail, gate_stress_release | 32 to 41 | 11.9 to 15.3 (160) |
| startup | carrier onset from the zero state at 2.0 V and 10 uA, 16 us | startup, vreg_start_max, code_held_at_start | 23 to 31 | 8.8 to 11.6 (160) |
| droop | rail held through calibration, then 0.1 to 1 mA and back with 1 us edges | droop, pg_held_in_droop | 17 to 21 | 11.5 to 13.8 (90) |
| efficiency | rail held through calibration and 20 measured cycles, then codes c-1 and c+1 forced in turn on the code pins, 1 us of settling and 20 measured cycles each | efficiency, neighbours | 37 to 42 | 13.9 to 15.9 (160) |
| reference | rail step, 30 us, the supply alone, 12 conditions and 90 mismatch samples (30 of them at 3.3 V and -20 C); also run by signoff/crossings.toml with fast transistors and slow passives at 3.3 V and -20 C | vreg_accuracy, vreg_mismatch, bandgap_startup, vreg_mismatch_high_cold, pg_mismatch_high_cold, supply_start_pg, supply_start_vreg | 0.2 to 0.5 |  |
| regulator_ac | loop gain by injection at 10 uA, 0.1 mA and 1 mA, from the supply state | regulator_phase_margin, regulator_phase_margin_100u | 0.2 |  |
| bandgap_ac | bandgap amplifier loop gain, from the supply state | bandgap_phase_margin | 0.2 |  |
| noise | .noise of vreg at 1 mA, from the supply state | noise_stretch | 0.2 |  |
| clamp_ac | rail clamp loop gain, and its current below 3.2 V | clamp_phase_margin, clamp_leak, clamp_voltage | 0.4 to 0.6 |  |
| bias_start | rail ramp from the zero-current state, and a second cell released from it on a steady rail | bias_start, bias_startup | 0.3 to 0.4 |  |
| latch | turn-off stepped in 0.1 ns steps across the zero crossing, real tank | latch_boundary | 4.0 to 4.4 |  |
| trim | rect_delay at all 16 codes | trim_range, trim_step, trim_monotonic | 3.0 to 3.1 |  |
| bridge | rect_bridge alone, each PMOS switch driven on and carrying about 13 mA into the reservoir (signoff/rect_bridge.toml, extracted) | switch_on_resistance | under 0.2 |  |
| supervisor | rail ramp up and down, passive start, shifters from the zero state and set the wrong way | uv_trip_margin, passive_rail, shifter_held_low | 12.1 to 21.8 |  |
| pg_dip | vreg dips of 50 ns and longer under a clocked load | pg_held_in_dip, pg_fall_after_dip, pg_held_clocked_load | 10.2 to 12.4 |  |
| cosim | cal_logic through the stdcell interface against a bench latch | cosim_search, cosim_rerun | 1.0 to 1.3 |  |
| rect_core | rectifier core alone, efficiency at a fixed code (design bench outside CI, no row) | | about 11, in an earlier run |  |
