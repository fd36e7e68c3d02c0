* Outrect droop: running at {vdd} and 0.1 mA, a step to 1 mA with 1 us edges and back
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.include $ROOT/benches/amplitude.inc
.param amp={servo_amplitude(vdd, 100u)} preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n step_up=3u running=1
.include $ROOT/benches/solver.inc
.csparam preset_value={vdd}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
vloadlevel loadlevel 0 pwl(0 100u {step_up} 100u {step_up + 1u} 1m {step_up + 3u} 1m {step_up + 4u} 100u)
rloadlevel loadlevel 0 1meg
bload vreg 0 i = v(loadlevel) * min(1, max(v(vreg), 0) / 0.6)

.save v(vrect) v(vreg) v(pg) v(code0) v(code1) v(code2) v(code3) v(done) i(vpreset)

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
* the rail is held while the tank rings up, then runs free through the step
alterparam preset = $&preset_value
alterparam hold = 2u
reset
tran 1n 9u 0 $&step_cap

meas tran vreg_before find v(vreg) at=3u
meas tran vreg_low min v(vreg) from=3u to=6u
meas tran vreg_high max v(vreg) from=6u to=9u
let droop_mv = (vreg_before - vreg_low) * 1000
let overshoot_mv = (vreg_high - vreg_before) * 1000
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
meas tran pg_min min v(pg) from=3u to=9u
echo "pg_min_v = $&pg_min"
meas tran vrect_low min v(vrect) from=3u to=9u
echo "vrect_low_v = $&vrect_low"
meas tran bit0 find v(code0) at=9u
meas tran bit1 find v(code1) at=9u
meas tran bit2 find v(code2) at=9u
meas tran bit3 find v(code3) at=9u
let code_end = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6)
echo "code_end = $&code_end"
.endc
.end
