* Outrect recovery: search on the held rail, then a carrier dip that drops pg with en_hv high, and the rerun
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.include $ROOT/benches/amplitude.inc
.param amp={servo_amplitude(vdd, iload)} preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=0.3 clock_delay=75n running=1
.include $ROOT/benches/solver.inc
.csparam preset_value={vdd}
.csparam load_value={iload}
* dip long enough to take the rail from {vdd} to about 1.2 V at the net 1.37 mA drawn at 30%,
* so pg falls while the undervoltage detector still holds en_hv (design review, DR23)
.csparam dip_cs={4.7n * (vdd - 1.2) / 1.37m}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

.save v(vrect) v(vreg) v(pg) v(done) v(code0) v(code1) v(code2) v(code3) v(xrectifier.en_hv) i(vpreset)

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
* the rail is held through the first search, released, and the dip follows
alterparam preset = $&preset_value
alterparam hold = 7.6u
alterparam dip_start = 8u
alterparam dip_length = $&dip_cs
reset
let dip_end = 8u + dip_cs
let t_stop = dip_end + 12u
tran 1n $&t_stop 0 $&step_cap
let dip_end = 8u + dip_cs
let t_stop = dip_end + 12u

* first search on the held rail
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
let first = (t_done gt 0) and (t_done lt 7.8u)
echo "first_freeze = $&first"
meas tran h0 find v(code0) at=7.9u
meas tran h1 find v(code1) at=7.9u
meas tran h2 find v(code2) at=7.9u
meas tran h3 find v(code3) at=7.9u
let code_held = (h0 gt 0.6) + 2 * (h1 gt 0.6) + 4 * (h2 gt 0.6) + 8 * (h3 gt 0.6)
echo "code_held = $&code_held"

* the dip: pg falls while en_hv stays high
let t_fall = -1
meas tran t_fall when v(pg)=0.6 fall=1
meas tran vrect_dip min v(vrect) from=8u to=$&t_stop
echo "vrect_dip_v = $&vrect_dip"
let en_margin = v(xrectifier.en_hv) - 0.5 * v(vrect)
meas tran en_margin_min min en_margin from=8u to=$&t_stop
let fell = (t_fall gt 8u) and (t_fall lt dip_end + 0.2u)
let active_rerun = fell and (en_margin_min gt 0)
echo "pg_fell = $&fell"
echo "active_rerun = $&active_rerun"

* return and second search
let t_back = -1
let t_done_back = -1
meas tran t_back when v(pg)=0.6 rise=1 td=$&dip_end
meas tran t_done_back when v(done)=0.6 rise=2
let back_us = (t_back - dip_end) * 1e6
echo "pg_back_after_dip_us = $&back_us"
let done_back_us = (t_done_back - t_back) * 1e6
echo "done_after_pg_us = $&done_back_us"
let t_last = t_stop - 10n
meas tran e0 find v(code0) at=$&t_last
meas tran e1 find v(code1) at=$&t_last
meas tran e2 find v(code2) at=$&t_last
meas tran e3 find v(code3) at=$&t_last
meas tran pg_end find v(pg) at=$&t_last
let code_after = (e0 gt 0.6) + 2 * (e1 gt 0.6) + 4 * (e2 gt 0.6) + 8 * (e3 gt 0.6)
echo "code_after = $&code_after"
let code_shift = abs(code_after - code_held)
echo "code_shift = $&code_shift"
let recal_ok = first and fell and (t_back gt t_fall) and (t_done_back gt t_back) and (pg_end gt 0.6)
echo "recal_ok = $&recal_ok"
.endc
.end
