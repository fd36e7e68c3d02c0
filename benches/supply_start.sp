* Outrect supply start from zero: rail ramp, optional rail dip, vreg, pg and the holds

.include $ROOT/spice/supply.spice

.param ramp=1u dip=0

* A ramp longer than 1 us moves the dip and the end out with it. The rail is at full level
* 14 us before the dip starts, and the run ends 29 us after it got there (39 us with the dip).
.param settle={max(ramp, 1u)}
.param dip_start={14u + settle}
.param dip_end={dip_start + 3u}
.param rail_low={vdd - dip*(vdd - 0.8)}
.param tstop={29u + settle + 10u*dip}
.csparam settle={settle}
.csparam dip={dip}
.csparam dip_end={dip_end}
.csparam tstop={tstop}

* rail ramp and dip through the source impedance
vsrc src 0 pwl(0 0 {ramp} {vdd} {dip_start} {vdd} {dip_start + ramp} {rail_low} {dip_end} {rail_low} {dip_end + ramp} {vdd})
rsrc src vrect 1
cres vrect res 4.7n
resr res 0 0.1

* vcore is tied to vreg as at the top
xsupply vrect 0 vreg vreg v0p4 v0p2 pg vbn bias_ok supply

* pg drives a logic input on vreg
xpgload pgbuf pg vreg 0 sg13g2_buf_1

* load from 12 us with a 1 us edge
vmeter vreg load 0
iload load 0 pwl(0 0 12u 0 13u {iload})

.control
set num_threads=1
save v(vrect) v(vreg) v(pg) v(bias_ok) v(xsupply.ref_ok) v(xsupply.vbg) v(xsupply.bg_drive) v(xsupply.gate) v(xsupply.ota_out)
tran 10n $&tstop

* After a stopped transient, meas avg still returns 0 over a window past the last point, so a
* run that ends early prints no figure and exits with an error.
let t_last = time[length(time) - 1]
if t_last lt tstop - 1n
  echo "stopped at $&t_last s"
  quit 1
end

* A failed meas keeps its old value, so every figure starts far out of range.
let t_end = tstop
let t_at = tstop - 0.1u
let t_avg = tstop - 2u
let vreg_end = -1e3
let pg_end = -1e3
let rail_end = -1e3
let ok_end = -1e3
let bias_ok_end = -1e3
let vbg_end = -1e3
let drive_end = -1e3
let gate_end = -1e3
let ota_end = -1e3
meas tran vreg_end avg v(vreg) from=$&t_avg to=$&t_end
meas tran pg_end find v(pg) at=$&t_at
meas tran rail_end find v(vrect) at=$&t_at
meas tran bias_ok_end find v(bias_ok) at=$&t_at
meas tran vbg_end find v(xsupply.vbg) at=$&t_at
meas tran drive_end find v(xsupply.bg_drive) at=$&t_at
meas tran gate_end find v(xsupply.gate) at=$&t_at
meas tran ota_end find v(xsupply.ota_out) at=$&t_at
let okhalf = v(xsupply.ref_ok) - 0.5*v(vrect)
meas tran ok_end find okhalf at=$&t_at

if vreg_end gt -100
  let error = 100*abs(vreg_end - 1.2)/1.2
  echo "vreg_v = $&vreg_end"
  echo "vreg_error_pct = $&error"
end
if (pg_end gt -100) & (vreg_end gt -100)
  let pg_high = (pg_end gt 0.5*vreg_end) & (vreg_end gt 0.6)
  echo "pg = $&pg_high"
end
if ok_end gt -100
  let ok_high = ok_end gt 0
  echo "ref_ok = $&ok_high"
end
if bias_ok_end gt -100
  echo "bias_ok_v = $&bias_ok_end"
end

* node levels behind a start that hangs
if rail_end gt -100
  echo "vrect_v = $&rail_end"
end
if vbg_end gt -100
  echo "vbg_v = $&vbg_end"
end
if drive_end gt -100
  echo "bg_drive_v = $&drive_end"
end
if gate_end gt -100
  echo "gate_v = $&gate_end"
end
if ota_end gt -100
  echo "ota_out_v = $&ota_end"
end

* pg counts as high while it is above half of vreg and vreg is above 0.6 V. min(a, b) is
* written as (a + b - abs(a - b))/2 because ngspice has no element-wise min.
let pghalf = v(pg) - 0.5*v(vreg)
let vreg_up = v(vreg) - 0.6
let pg_up = (pghalf + vreg_up - abs(pghalf - vreg_up))/2

* With the dip, the lowest vreg is taken from the first pg rise after the rail is back, or
* from that point if pg never fell.
let t_from = 0
if dip gt 0
  let t_from = dip_end + settle
end
let t_pg = -1
let up_from = -1e3
meas tran up_from find pg_up at=$&t_from
if up_from gt 0
  let t_pg = t_from
else
  meas tran t_pg when pg_up=0 rise=1 td=$&t_from
end

let vreg_low = -1e3
if t_pg ge 0
  let t_pg_us = t_pg*1e6
  echo "pg_rise_us = $&t_pg_us"
  meas tran vreg_low min v(vreg) from=$&t_pg to=$&t_end
end
if vreg_low gt -100
  echo "vreg_min_after_pg_v = $&vreg_low"
end
.endc

.end
