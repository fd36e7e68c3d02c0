* Outrect carrier servo: the amplitude that holds a {vdd} rail at {iload} by itself
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

* first amplitudes as the whole-circuit benches used them: 0.5 V at full load, 0.35 V at the
* droop bench's 0.1 mA and 0.3 V at the start-up bench's 10 uA
.param servo_first={iload > 0.5m ? 0.5 : (iload > 50u ? 0.35 : 0.3)}
.param amp={servo_first} preset={vdd} hold=1 servo_step=3u servo_ratio=1.2 dip_start=1 dip_length=1u
+ dip_depth=1 clock_delay=75n running=1
.include $ROOT/benches/solver.inc
.csparam servo_first={servo_first}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

.save v(vrect) v(vreg) i(vpreset)

* From the running state with the rail held at its preset value, the tank rings up, then the
* carrier steps from servo_first to 1.2 times that. The amplitude that leaves no mean current
* in the preset source holds the rail by itself.
.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
tran 1n 4.6u 0 $&step_cap
meas tran servo_low avg i(vpreset) from=2.2u to=3u
meas tran servo_high avg i(vpreset) from=3.8u to=4.6u
let amp_v = servo_first * (1 + 0.2 * servo_low / (servo_low - servo_high))
echo "servo: $&servo_low A at $&servo_first V, $&servo_high A at 1.2 times"
echo "amp_v = $&amp_v"
meas tran vreg_servo avg v(vreg) from=3.8u to=4.6u
.endc
.end
