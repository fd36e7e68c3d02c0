* Outrect on a rail held at {vdd} from the zero state, every node written once it has settled
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.param amp=0.55 preset={vdd} hold=1 servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n
.include $ROOT/benches/solver.inc

.include $ROOT/benches/chip.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
bload vreg 0 i = {iload} * min(1, max(v(vreg), 0) / 0.6)

.control
set num_threads=1
* only the last 10 ns are kept, and written as text for benches/make_running.py
tran 1n 9u 8.99u uic
set filetype=ascii
write state.raw
meas tran vreg_end find v(vreg) at=9u
meas tran pg_end find v(pg) at=9u
.endc
.end
