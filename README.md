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
