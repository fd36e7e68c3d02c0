* Outrect efficiency: preset rail at {vdd}, calibration, then 20 measured carrier cycles
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.param amp=0.5 preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n
* trapezoidal at the default reltol halves the run time of the switching rectifier, and 50
* iterations a step carry the bandgap's npn13G2 through its start; a netlist option, because
* reset drops options set in .control
.options method=trap reltol=1e-3 itl4=50
.csparam preset_value={vdd}

.include $ROOT/benches/chip.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

.control
set num_threads=1
.endc
.include $ROOT/benches/efficiency_save.inc
.control
let servo_first = 0.5
.endc
.include $ROOT/benches/servo.inc
.control
* the rail is held while the chip starts and calibrates, then runs free
alterparam preset = $&preset_value
alterparam hold = 8.8u
reset
tran 0.5n 11u uic
meas tran t_done when v(done)=0.6 rise=1
meas tran code_bit0 find v(code0) at=11u
meas tran code_bit1 find v(code1) at=11u
meas tran code_bit2 find v(code2) at=11u
meas tran code_bit3 find v(code3) at=11u
let code_final = (code_bit0 gt 0.6) + 2 * (code_bit1 gt 0.6) + 4 * (code_bit2 gt 0.6) + 8 * (code_bit3 gt 0.6)
echo "code_final = $&code_final"
echo "done_at = $&t_done"
.endc
.include $ROOT/benches/efficiency_write.inc
.end
