* Outrect bias cell start-up from the zero-current state

.include $ROOT/spice/supply.spice

* rail ramp through the source impedance
vsrc src 0 pwl(0 0 10u {vdd})
rsrc src vrect 10
cres vrect res 4.7n
resr res 0 0.1

xsupply vrect 0 vreg vreg v0p4 v0p2 pg vbn bias_ok supply

* one unit mirror on vbn reads the reference current
vmeter vrect mirror 0
xmirror mirror vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

.control
set num_threads=1
save v(vrect) v(bias_ok) i(vmeter)
tran 10n 20u

* a failed meas keeps its old value, so start from -1
* Below 0.3 V of rail the flag and half the rail are both noise, so the search starts there.
let t_ok = -1
let t_low = -1
let okhalf = v(bias_ok) - 0.5*v(vrect)
meas tran t_low when v(vrect)=0.3 rise=1
if t_low gt 0
  meas tran t_ok when okhalf=0 rise=1 from=$&t_low
end
if t_ok gt 0
  meas tran rail_ok find v(vrect) at=t_ok
  echo "bias_start_v = $&rail_ok"
end

let i_end = 0
let ok_end = 0
let rail_end = 1
meas tran i_end avg i(vmeter) from=18u to=20u
meas tran ok_end find v(bias_ok) at=19.9u
meas tran rail_end find v(vrect) at=19.9u
let ibias = i_end*1e6
echo "ibias_ua = $&ibias"
let started = (t_ok gt 0) & (ok_end gt 0.8*rail_end) & (ibias gt 2.5) & (ibias lt 10)
echo "started = $&started"
.endc

.end
