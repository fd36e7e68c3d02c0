* Outrect efficiency: rail held at {vdd} from the running state, calibration, 20 measured cycles, then each neighbouring code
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
xlogic clk pg early lcode0 lcode1 lcode2 lcode3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

* code pins: a stdcell 2:1 mux on each, the logic's code on A0 and the bench's on A1
* The bench's select and bits are levels that the control script changes between windows,
* each through 1 kohm into 1 pF (1 ns edges) and a stdcell buffer on vreg.
vsel selsrc 0 0
rsel selsrc selrc 1k
csel selrc 0 1p
xselbuf sel selrc vreg 0 sg13g2_buf_1
vbit0 bit0src 0 0
vbit1 bit1src 0 0
vbit2 bit2src 0 0
vbit3 bit3src 0 0
rbit0 bit0src bit0rc 1k
rbit1 bit1src bit1rc 1k
rbit2 bit2src bit2rc 1k
rbit3 bit3src bit3rc 1k
cbit0 bit0rc 0 1p
cbit1 bit1rc 0 1p
cbit2 bit2rc 0 1p
cbit3 bit3rc 0 1p
xbit0 bit0 bit0rc vreg 0 sg13g2_buf_1
xbit1 bit1 bit1rc vreg 0 sg13g2_buf_1
xbit2 bit2 bit2rc vreg 0 sg13g2_buf_1
xbit3 bit3 bit3rc vreg 0 sg13g2_buf_1
xmux0 code0 lcode0 bit0 sel vreg 0 sg13g2_mux2_1
xmux1 code1 lcode1 bit1 sel vreg 0 sg13g2_mux2_1
xmux2 code2 lcode2 bit2 sel vreg 0 sg13g2_mux2_1
xmux3 code3 lcode3 bit3 sel vreg 0 sg13g2_mux2_1

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
.endc
.include $ROOT/benches/efficiency_save.inc
.control
* One run, the rail held throughout: the search and the calibrated window (8 to 10 us), then the
* lower neighbour from 10 us (window 11 to 13 us) and the upper one from 13 us (window 14 to
* 16 us). A code past the end of the range keeps the calibrated code in its part.
alterparam preset = $&preset_value
alterparam hold = 1
reset
stop when time > 10u
tran 0.5n 16u 0 $&step_cap
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
meas tran code_bit0 find v(code0) at=9.9u
meas tran code_bit1 find v(code1) at=9.9u
meas tran code_bit2 find v(code2) at=9.9u
meas tran code_bit3 find v(code3) at=9.9u
let code_final = (code_bit0 gt 0.6) + 2 * (code_bit1 gt 0.6) + 4 * (code_bit2 gt 0.6) + 8 * (code_bit3 gt 0.6)
echo "code_final = $&code_final"
echo "done_at = $&t_done"

let part = 0
while part lt 2
  let other = code_final - 1 + 2 * part
  if other ge 0 and other le 15
    let b3 = other ge 8
    let rest = other - 8 * b3
    let b2 = rest ge 4
    let rest = rest - 4 * b2
    let b1 = rest ge 2
    let b0 = rest - 2 * b1
    let level0 = 1.2 * b0
    let level1 = 1.2 * b1
    let level2 = 1.2 * b2
    let level3 = 1.2 * b3
    alter vbit0 dc = $&level0
    alter vbit1 dc = $&level1
    alter vbit2 dc = $&level2
    alter vbit3 dc = $&level3
    alter vsel dc = 1.2
  else
    let other = -1
    alter vsel dc = 0
  end
  if part eq 0
    echo "neighbour_low = $&other"
  else
    echo "neighbour_high = $&other"
  end
  delete all
  if part eq 0
    stop when time > 13u
  end
  resume
  let part = part + 1
end

* each window's code as the pins carried it
meas tran low_bit0 find v(code0) at=12.9u
meas tran low_bit1 find v(code1) at=12.9u
meas tran low_bit2 find v(code2) at=12.9u
meas tran low_bit3 find v(code3) at=12.9u
let code_low = (low_bit0 gt 0.6) + 2 * (low_bit1 gt 0.6) + 4 * (low_bit2 gt 0.6) + 8 * (low_bit3 gt 0.6)
echo "code_window_1 = $&code_low"
meas tran high_bit0 find v(code0) at=15.9u
meas tran high_bit1 find v(code1) at=15.9u
meas tran high_bit2 find v(code2) at=15.9u
meas tran high_bit3 find v(code3) at=15.9u
let code_high = (high_bit0 gt 0.6) + 2 * (high_bit1 gt 0.6) + 4 * (high_bit2 gt 0.6) + 8 * (high_bit3 gt 0.6)
echo "code_window_2 = $&code_high"
.endc
.include $ROOT/benches/efficiency_write.inc
.end
