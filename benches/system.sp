* Outrect whole circuit: carrier onset from the zero state, start-up, calibration and 20 measured cycles at {vdd}
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.include $ROOT/benches/amplitude.inc
.param amp={servo_amplitude(vdd, iload)} preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n running=1
.include $ROOT/benches/solver.inc
.csparam preset_value={vdd}
.csparam load_value={iload}
.csparam half_rail={vdd/2}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

.save v(vrect) v(vreg) v(pg) v(done) v(code0) v(code1) v(code2) v(code3) v(ac1) v(ac2)
+ i(vctlmeter) i(vsupplymeter) i(vtank) v(xrectifier.gp1) v(xrectifier.gp2)
+ v(xrectifier.xbridge.gn1) v(xrectifier.xbridge.gn2) v(xrectifier.xcompa.acl) v(xrectifier.xcompa.cg)
+ v(xrectifier.xcompa.x1) v(xrectifier.xcompa.x1b) v(xrectifier.xcompb.acl) v(xrectifier.xcompb.cg)
+ v(xrectifier.xcompb.x1) v(xrectifier.xcompb.x1b) v(xrectifier.xlatch.acg) v(xrectifier.xlatch.acl)
+ v(xrectifier.xlatch.refg) v(xrectifier.xlatch.top) v(xrectifier.xbridge.limit) i(vpreset)

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
* the measured run starts from the zero state
alterparam running = 0
reset
tran 1n 20u 0 $&step_cap uic

* start-up and first calibration
let t_pg = -1
let t_done = -1
meas tran t_pg when v(pg)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let t_first = t_done + 0.2u
let code_first = -1
if t_done gt 0
  meas tran b0 find v(code0) at=$&t_first
  meas tran b1 find v(code1) at=$&t_first
  meas tran b2 find v(code2) at=$&t_first
  meas tran b3 find v(code3) at=$&t_first
  let code_first = (b0 gt 0.6) + 2 * (b1 gt 0.6) + 4 * (b2 gt 0.6) + 8 * (b3 gt 0.6)
end
let pg_us = t_pg * 1e6
let done_us = t_done * 1e6
echo "pg_us = $&pg_us"
echo "done_us = $&done_us"
echo "code_first = $&code_first"

* rail under the first search: one carrier cycle at pg and at the freeze
if t_done gt 0
  let t_pg_cycle = t_pg + 100n
  let t_done_cycle = t_done + 100n
  meas tran vrect_pg avg v(vrect) from=$&t_pg to=$&t_pg_cycle
  meas tran vrect_done avg v(vrect) from=$&t_done to=$&t_done_cycle
  echo "vrect_at_pg_v = $&vrect_pg"
  echo "vrect_at_freeze_v = $&vrect_done"
end

* the end: 20 measured cycles
meas tran vreg_end avg v(vreg) from=18u to=20u
meas tran vrect_end avg v(vrect) from=18u to=20u
echo "vrect_end_v = $&vrect_end"
meas tran pg_end find v(pg) at=20u
meas tran done_end find v(done) at=20u
meas tran e0 find v(code0) at=20u
meas tran e1 find v(code1) at=20u
meas tran e2 find v(code2) at=20u
meas tran e3 find v(code3) at=20u
let code_end = (e0 gt 0.6) + 2 * (e1 gt 0.6) + 4 * (e2 gt 0.6) + 8 * (e3 gt 0.6)
echo "code_end = $&code_end"
echo "vreg_end_v = $&vreg_end"
let regulated = (vreg_end gt 1.14) and (vreg_end lt 1.26)
let function_ok = regulated and (pg_end gt 0.6) and (done_end gt 0.6)
echo "function_ok = $&function_ok"

* quiescent current: both rail feeds less the load; the logic is not simulated at transistor level
let i_rail = i(vctlmeter) + i(vsupplymeter)
meas tran i_rail_avg avg i_rail from=18u to=20u
meas tran i_ctl_avg avg i(vctlmeter) from=18u to=20u
let iq_ua = (i_rail_avg - load_value) * 1e6
let ictl_ua = i_ctl_avg * 1e6
echo "iq_ua = $&iq_ua"
echo "ictl_ua = $&ictl_ua"

* turn-off error of side A in the last cycle: switch current extrapolated to zero
meas tran t_off when v(xrectifier.gp1)=$&half_rail rise=last
let t_a = t_off - 2n
let t_b = t_off - 0.5n
meas tran i_a find i(vtank) at=$&t_a
meas tran i_b find i(vtank) at=$&t_b
let t_zero = t_b + i_b * (t_b - t_a) / (i_a - i_b)
let toff_error_ns = (t_off - t_zero) * 1e9
echo "toff_error_ns = $&toff_error_ns"
.endc
.include $ROOT/benches/stress.inc
.end
