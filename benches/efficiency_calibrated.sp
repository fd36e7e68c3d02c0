* Outrect efficiency: rail held at {vdd} from the running state, calibration, then 20 measured carrier cycles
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

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
.endc
.include $ROOT/benches/efficiency_save.inc
.control
* the rail stays held through the search and the window, as in the forced runs
alterparam preset = $&preset_value
alterparam hold = 1
reset
tran 0.5n 10u 0 0.2n
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
meas tran code_bit0 find v(code0) at=10u
meas tran code_bit1 find v(code1) at=10u
meas tran code_bit2 find v(code2) at=10u
meas tran code_bit3 find v(code3) at=10u
let code_final = (code_bit0 gt 0.6) + 2 * (code_bit1 gt 0.6) + 4 * (code_bit2 gt 0.6) + 8 * (code_bit3 gt 0.6)
echo "code_final = $&code_final"
echo "done_at = $&t_done"
.endc
.include $ROOT/benches/efficiency_write.inc
.end
