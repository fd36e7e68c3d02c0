* Outrect supply from a rail step: vreg, taps, bandgap and power-good

.include $ROOT/spice/supply.spice

* rail step through the source impedance
vsrc src 0 pwl(0 0 1u {vdd})
rsrc src vrect 10
cres vrect res 4.7n
resr res 0 0.1

* vcore is tied to vreg as at the top
xsupply vrect 0 vreg vreg v0p4 v0p2 pg vbn bias_ok supply

* load comes in once the rail is up, with a 1 us edge
vmeter vreg load 0
iload load 0 pwl(0 0 12u 0 13u {iload})

.control
set num_threads=1
save v(vrect) v(vreg) v(v0p4) v(v0p2) v(pg) v(bias_ok) v(xsupply.xbias.sg) v(xsupply.vbg) v(xsupply.ref_ok) v(xsupply.xbgcore.thr) v(xsupply.xbgcore.tok) i(vsrc) i(vmeter)
tran 10n 30u

* A failed meas keeps its old value, so each starts out of range. A dead supply lets the load
* pull vreg below ground, so the levels start far below any that a run can reach.
let vreg_end = -1e3
let v0p4_end = -1e3
let v0p2_end = -1e3
let vbg_end = -1e3
let pg_end = -1e3
let rail_end = -1e3
let release_end = -1e3
let flag_end = -1e3
let isrc_end = 1
let il_end = 1
let vreg_peak = -1
let t_pg = -1
let ok_end = -100
let thr_end = -1
let tok_end = -1
meas tran vreg_end avg v(vreg) from=28u to=30u
meas tran v0p4_end avg v(v0p4) from=28u to=30u
meas tran v0p2_end avg v(v0p2) from=28u to=30u
meas tran vbg_end avg v(xsupply.vbg) from=28u to=30u
meas tran pg_end find v(pg) at=29.9u
meas tran rail_end find v(vrect) at=29.9u
meas tran release_end find v(bias_ok) at=29.9u
meas tran flag_end find v(xsupply.xbias.sg) at=29.9u
meas tran isrc_end avg i(vsrc) from=28u to=30u
meas tran il_end avg i(vmeter) from=28u to=30u
meas tran vreg_peak max v(vreg) from=0 to=12u
let pghalf = v(pg) - 0.5*v(vreg)
meas tran t_pg when pghalf=0 rise=1

* ref_ok and the detector's own threshold, settled
let okhalf = v(xsupply.ref_ok) - 0.5*v(vrect)
meas tran ok_end find okhalf at=29.9u
meas tran thr_end avg v(xsupply.xbgcore.thr) from=28u to=30u
meas tran tok_end avg v(xsupply.xbgcore.tok) from=28u to=30u

if vreg_end gt -100
  let error = 100*abs(vreg_end - 1.2)/1.2
  echo "vreg_v = $&vreg_end"
  echo "vreg_error_pct = $&error"
end
if v0p4_end gt -100
  echo "v0p4_v = $&v0p4_end"
end
if v0p2_end gt -100
  echo "v0p2_v = $&v0p2_end"
end
if vbg_end gt -100
  echo "vbg_v = $&vbg_end"
end
if (pg_end gt -100) & (vreg_end gt -100)
  let pg_high = (pg_end gt 0.5*vreg_end) & (vreg_end gt 0.6)
  echo "pg = $&pg_high"
end

* bias_ok is the gate of the start-up holds on the bandgap drive and the pass gate, which let go
* once it is at the rail. sg, the bias cell's node behind it, shows how much margin is left.
if (rail_end gt -100) & (release_end gt -100) & (flag_end gt -100)
  let hold_gate = rail_end - release_end
  let flag_margin = rail_end - flag_end
  echo "hold_gate_below_rail_v = $&hold_gate"
  echo "bias_flag_below_rail_v = $&flag_margin"
end
if isrc_end lt 0
  let iq = (-isrc_end - il_end)*1e6
  echo "iq_supply_ua = $&iq"
end
if vreg_peak gt 0
  echo "vreg_max_v = $&vreg_peak"
end
if ok_end gt -10
  let ok_high = ok_end gt 0
  echo "ref_ok = $&ok_high"
end

* The threshold is read from the settled detector, without the pair's offset, because on a rail
* step vbg has settled before the detector's own cell runs and the first rise says little.
if (thr_end gt 0) & (tok_end gt 0)
  let threshold = 100*thr_end/tok_end
  echo "ref_threshold_pct = $&threshold"
end
if t_pg gt 0
  let t_pg_us = t_pg*1e6
  echo "pg_rise_us = $&t_pg_us"
end
.endc

.end
