* Outrect load release: running at {vdd} and 1 mA, then 10 uA with 1 us edges, the rail held by the clamp
.include $ROOT/spice/rectifier.spice
.include $ROOT/spice/supply.spice
.include $ROOT/spice/cal_io.spice
.include $ROOT/benches/link.inc
.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p

.include $ROOT/benches/amplitude.inc
.param amp={servo_amplitude(vdd, 1m)} preset=0 hold=1n servo_step=1 servo_ratio=1 dip_start=1 dip_length=1u dip_depth=1 clock_delay=75n release=3u running=1
.include $ROOT/benches/solver.inc
.csparam preset_value={vdd}

.include $ROOT/benches/chip.inc
.include $ROOT/benches/running.inc
xlogic clk pg early code0 code1 code2 code3 done vreg 0 cal_io
* load: a current sink that fades below 0.6 V, as the logic it stands for does, so it can't
* pull an unpowered vreg below ground
vloadlevel loadlevel 0 pwl(0 1m {release} 1m {release + 1u} 10u)
rloadlevel loadlevel 0 1meg
bload vreg 0 i = v(loadlevel) * min(1, max(v(vreg), 0) / 0.6)

.save v(vrect) v(vreg) v(pg) v(done) v(ac1) v(ac2) i(vpreset)
+ v(xrectifier.gp1) v(xrectifier.gp2)
+ v(xrectifier.xbridge.gn1) v(xrectifier.xbridge.gn2) v(xrectifier.xcompa.acl) v(xrectifier.xcompa.cg)
+ v(xrectifier.xcompa.x1) v(xrectifier.xcompa.x1b) v(xrectifier.xcompb.acl) v(xrectifier.xcompb.cg)
+ v(xrectifier.xcompb.x1) v(xrectifier.xcompb.x1b) v(xrectifier.xlatch.acg) v(xrectifier.xlatch.acl)
+ v(xrectifier.xlatch.refg) v(xrectifier.xlatch.top) v(xrectifier.xbridge.limit)

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
alterparam preset = $&preset_value
alterparam hold = 2u
reset
tran 1n 16u 0 $&step_cap

meas tran vrect_before avg v(vrect) from=2.8u to=3u
meas tran vrect_max max v(vrect) from=3u to=16u
meas tran vrect_end avg v(vrect) from=15u to=16u
meas tran vreg_min min v(vreg) from=3u to=16u
meas tran pg_min min v(pg) from=3u to=16u
echo "vrect_before_v = $&vrect_before"
echo "vrect_max_v = $&vrect_max"
echo "vrect_end_v = $&vrect_end"
echo "vreg_min_v = $&vreg_min"
echo "pg_min_v = $&pg_min"
.endc
.include $ROOT/benches/stress.inc
.end
