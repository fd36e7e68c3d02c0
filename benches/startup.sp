* Outrect start-up from the zero state at a fixed carrier for a {vdd} rail, {iload} load
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.include $ROOT/benches/amplitude.inc
.param amp={servo_amplitude(vdd, iload)} preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n running=1
.include $ROOT/benches/solver.inc
.csparam preset_value={vdd}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

.save v(vrect) v(vreg) v(pg) v(bias_ok) v(xrectifier.gp1) v(xrectifier.gp2)
+ v(xrectifier.c0) v(xrectifier.c1) v(xrectifier.c2) v(xrectifier.c3)
+ v(xrectifier.en_hv) v(xrectifier.xsuper.uv_ok) i(vpreset)

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
* the measured run starts from the zero state
alterparam running = 0
reset
tran 1n 16u 0 $&step_cap uic

* power-good after carrier onset at t = 0
meas tran pg_delay when v(pg)=0.6 rise=1
let pg_delay_us = pg_delay * 1e6
echo "pg_delay_us = $&pg_delay_us"
meas tran vreg_at_pg find v(vreg) when v(pg)=0.6 rise=1
echo "vreg_at_pg_v = $&vreg_at_pg"
meas tran vreg_max max v(vreg)
echo "vreg_max_v = $&vreg_max"
meas tran vrect_end find v(vrect) at=16u
echo "vrect_end_v = $&vrect_end"

* undervoltage trip, and the passive rail as reached: the rail when en_hv rises, or at the end
* of the run when it never does
let uv_high = v(xrectifier.xsuper.uv_ok) - 0.5 * v(vrect)
let t_live = 0
let t_uv = -1
let t_passive = 16u
meas tran t_live when v(vrect)=0.8 rise=1
meas tran t_uv when uv_high=0 rise=1 td=$&t_live
if t_uv gt 0
  let t_uv_us = t_uv * 1e6
  echo "t_uv_us = $&t_uv_us"
end
let t_en = -1
meas tran t_en when v(xrectifier.en_hv)=0.6 rise=1
if t_en gt 0
  let t_passive = t_en
end
let t_start = t_passive - 100n
meas tran vrect_passive avg v(vrect) from=$&t_start to=$&t_passive
echo "vrect_passive_v = $&vrect_passive"

* switch gates and code before bias-valid and before pg
meas tran bias_valid when v(bias_ok)=0.6 rise=1
let gate_a = v(vrect) - v(xrectifier.gp1)
let gate_b = v(vrect) - v(xrectifier.gp2)
meas tran gate_a_max max gate_a from=0 to=bias_valid
meas tran gate_b_max max gate_b from=0 to=bias_valid
let gate_on_before_bias = gate_a_max
if gate_b_max gt gate_a_max
  let gate_on_before_bias = gate_b_max
end
echo "gate_on_before_bias_v = $&gate_on_before_bias"
* the code counts once en_hv lets the comparators act; below that no delay line runs
meas tran enable_time when v(xrectifier.en_hv)=0.6 rise=1
meas tran en_rise_v find v(vrect) when v(xrectifier.en_hv)=0.6 rise=1
echo "en_rise_v = $&en_rise_v"
let c0_high = v(xrectifier.c0) - 0.5 * v(vrect)
let c1_high = v(xrectifier.c1) - 0.5 * v(vrect)
let c2_high = v(xrectifier.c2) - 0.5 * v(vrect)
let c3_high = v(xrectifier.c3) - 0.5 * v(vrect)
meas tran c0_max max c0_high from=$&enable_time to=$&pg_delay
meas tran c1_max max c1_high from=$&enable_time to=$&pg_delay
meas tran c2_max max c2_high from=$&enable_time to=$&pg_delay
meas tran c3_max max c3_high from=$&enable_time to=$&pg_delay
let code_before_pg = (c0_max gt 0) + 2 * (c1_max gt 0) + 4 * (c2_max gt 0) + 8 * (c3_max gt 0)
echo "code_before_pg = $&code_before_pg"
.endc
.end
