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

RESULTS_TABLE

## How it works

At carrier onset every node is at zero. The body diodes of the PMOS switches and the cross-coupled NMOS pair rectify passively and charge the reservoir. Near 1.0 V of rail the bias cell's leaker starts the beta multiplier, and near 1.1 V the vrect-domain supervisor raises en_hv from its undervoltage detector and the bias-valid flag. The comparators then switch actively with code 0000, the earliest turn-off, because the shifters that carry the code from the 1.2 V domain are held low until vcore is present. The bandgap, the LDO and pg come up from the rail.

pg releases the calibration logic. The SAR starts at 1000 and, for each bit, waits two carrier cycles and votes over nine cycles of the latch's early/late result (five or more early keep the bit). After bit 0 the code freezes and done rises, about 4.6 us after pg. A falling pg resets the search to 0000 with the rectifier still active, and the search runs again when pg returns.

Each comparator turns its switch on when ac rises above vrect and off a little ahead of the current zero crossing. The coded delay line then adds 0.4 ns a step. The latch samples ac1 against vrect about 1 ns after side A's gate crossing, auto-zeroed during conduction, and holds its result to the next cycle.

| Port | Direction | Domain | Function |
|---|---|---|---|
| ac1, ac2 | in | coil | receive coil terminals |
| vrect | out | 2.0 to 3.3 V | rectified rail, 4.7 nF reservoir off chip |
| vreg | out | 1.2 V | regulated rail for sg13g2_stdcell logic, 400 pF on chip |
| v0p4, v0p2 | out | analog | taps of the regulator's divider |
| pg | out | 1.2 V | power-good, rises at fb 0.55 V and falls at 0.50 V |
| clk | in | 1.2 V | 10 MHz, locked to the carrier |
| code[3:0] | out | 1.2 V | frozen turn-off code |
| done | out | 1.2 V | calibration finished |
| vss | | | ground and substrate |

## Using it

Two commands cover the work:

| Command | What it does |
|---|---|
| `make system` | builds the netlists and the logic's cosim library, then runs the whole circuit at typical (`signoff sim signoff/outrect.toml system --corner tt`) |
| `make test` | runs the measurement tests (pytest) and then `signoff run signoff/outrect.toml` |

`make` alone builds the leaf netlists from the xschem schematics into build/spice and the Verilator model of cal_logic into build/cosim. A single bench at one corner runs with `signoff sim signoff/outrect.toml BENCH --corner tt`.

The project needs the sign-off tool `signoff`, which judges every row of the specification from the benches' printed figures. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason, and that list is printed by CI. It also needs ngspice 45 with its XSPICE code models, xschem, Verilator, Icarus Verilog, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). `.ci/run` installs the Python packages of requirements.txt and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and the xschemrc |
| spice | rectifier.spice, supply.spice, cal_io.spice and outrect.spice above the leaves |
| rtl | cal_logic.sv, its cosim wrapper and the Verilator build |
| benches | ngspice decks, the shared link and servo fragments |
| outrect | Python measurement code |
| signoff | outrect.toml, the copied limits, pending |
| doc | design review table, design notes |
| tests | pytest, with its own waveforms in tests/cases |

## Benches

BENCH_TABLE
