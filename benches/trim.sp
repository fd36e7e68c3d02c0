* rect_delay turn-off delay over the 16 trim codes
.param code=0
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.csparam half={vdd/2}

* The supply ramps up in 10 ns because the code keepers and the load's latches can stall
* the operating point at a 2.0 V rail. The first measured edge comes 110 ns later.
vsup vctl 0 pwl(0 0 10n {vdd})
ibias vctl vbn 5u
xbias vbn vbn 0 0 sg13_hv_nmos w=4u l=2u

* turn-off request, low while the switch conducts
vin inr 0 pulse(0 {vdd} 20n 1n 1n 79n 100n)
rin inr in 1k

* code bits at rail level
vc0 c0r 0 {b0*vdd}
rc0 c0r c0 1k
vc1 c1r 0 {b1*vdd}
rc1 c1r c1 1k
vc2 c2r 0 {b2*vdd}
rc2 c2r c2 1k
vc3 c3r 0 {b3*vdd}
rc3 c3r c3 1k

xdelay in out vctl 0 vbn c0 c1 c2 c3 rect_delay

* the comparator that reads the delayed edge, disabled
xload 0 vctl vctl 0 vbn 0 out nc_toff nc_gp rect_comparator

.control
set num_threads=1
save v(in) v(out)
let delay = vector(16)
let k = 0
while k lt 16
  alterparam code = $&k
  reset
  tran 10p 200n 0 50p
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=half rise=2
  meas tran t_out when v(out)=half rise=1 td=$&t_in
  if (t_in lt 0) or (t_out lt t_in)
    echo "trim: no delayed edge at code $&k"
    quit 1
  end
  let delay[k] = t_out - t_in
  let delay_ns = (t_out - t_in) * 1e9
  echo "delay_code$&k = $&delay_ns"
  let k = k + 1
end

let steps = delay[1,15] - delay[0,14]
let trim_range_ns = (delay[15] - delay[0]) * 1e9
let step_max_ns = vecmax(steps) * 1e9
let monotonic = vecmin(steps) gt 0
echo "trim_range_ns = $&trim_range_ns"
echo "step_max_ns = $&step_max_ns"
echo "monotonic = $&monotonic"
.endc
.end
