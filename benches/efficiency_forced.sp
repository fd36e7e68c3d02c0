* Outrect efficiency at a forced code: rail held at {vdd} from the running state, the bench drives the code pins
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/benches/link.inc

.param amp=0.5 preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n code=0 running=1
.include $ROOT/benches/solver.inc
.csparam preset_value={vdd}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)
rdone done 0 100k

* code pins from the bench through stdcell buffers on vreg, as cal_io drives them
vbit0 bit0src 0 {1.2 * (floor(code / 1) - 2 * floor(code / 2))}
vbit1 bit1src 0 {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 bit2src 0 {1.2 * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 bit3src 0 {1.2 * (floor(code / 8) - 2 * floor(code / 16))}
rbit0 bit0src bit0 1k
rbit1 bit1src bit1 1k
rbit2 bit2src bit2 1k
rbit3 bit3src bit3 1k
xbit0 code0 bit0 vreg 0 sg13g2_buf_1
xbit1 code1 bit1 vreg 0 sg13g2_buf_1
xbit2 code2 bit2 vreg 0 sg13g2_buf_1
xbit3 code3 bit3 vreg 0 sg13g2_buf_1

.control
set num_threads=1
.endc
.include $ROOT/benches/efficiency_save.inc
.control
alterparam preset = $&preset_value
alterparam hold = 1
alterparam running = 1
reset
tran 0.5n 10u 0 0.2n
.endc
.include $ROOT/benches/efficiency_write.inc
.end
