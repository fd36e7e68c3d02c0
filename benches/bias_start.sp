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

* second cell on a rail that is steady from the start
vsteady ssrc 0 {vdd}
rsteady ssrc srail 10
csteady srail sres 4.7n
rsteadyesr sres 0 0.1

xsbias srail 0 sbn sbp sbnc sbpc sbias_ok bias

* loads: the unit mirror that reads the current, and the gate lines' wiring to the supply
vsmeter srail smirror 0
xsmirror smirror sbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xsloadn sbn 0 cparasitic C=500f
xsloadp sbp 0 cparasitic C=200f
xsloadnc sbnc 0 cparasitic C=200f
xsloadpc sbpc 0 cparasitic C=200f

* The operating point holds the core's NMOS gate line at vss and its PMOS gate line at the rail,
* so the run starts from the zero-current state and only the leaker can move it. The cell is
* alone on this rail because the whole supply's operating point falls back to a transient one,
* which drops the .ic.
.ic v(xsbias.ng)=0 v(xsbias.pd)={vdd}

.control
set num_threads=1
save v(vrect) v(bias_ok) i(vmeter) v(srail) v(sbias_ok) i(vsmeter) v(xsbias.ng)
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

* steady rail: flag within the 1 us budget, current settled in range
let t_steady = -1
let s_peak = -1
let s_i_end = 0
let s_ok_end = 0
let s_rail_end = 1
let sokhalf = v(sbias_ok) - 0.5*v(srail)
let s_start = sokhalf[0]
let s_gate = v(xsbias.ng)[0]
meas tran s_peak max sokhalf
if s_peak gt 0
  meas tran t_steady when sokhalf=0 rise=1
end
meas tran s_i_end avg i(vsmeter) from=18u to=20u
meas tran s_ok_end find v(sbias_ok) at=19.9u
meas tran s_rail_end find v(srail) at=19.9u
let s_ibias = s_i_end*1e6
echo "ibias_steady_ua = $&s_ibias"
if t_steady gt 0
  let t_steady_us = t_steady*1e6
  echo "release_to_ok_us = $&t_steady_us"
end
* a dropped .ic would show as a gate line above vss at the release
let started_steady = (s_gate lt 0.05) & (s_start lt 0) & (t_steady gt 0) & (t_steady lt 1u) & (s_ok_end gt 0.8*s_rail_end) & (s_ibias gt 2.5) & (s_ibias lt 10)
echo "started_steady = $&started_steady"
.endc

.end
