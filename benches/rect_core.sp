* Rectifier core from a preset rail: efficiency, control current, turn-on delay and gate stress
.param code=8 amp=0.55
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param irail={iload+0.35m}
.param release=0.5u
.csparam half={vdd/2}
.csparam irail_cs={irail}
.csparam release_cs={release}

* carrier, coil and tuning
vcar src ac2 sin(0 {amp} 10meg)
rs src n1 5
lcoil n1 n2 1u
rcoil n2 ntank 3.14
vtank ntank ac1 0
ctune ac1 ntune 250p
vtune ntune ac2 0

* reservoir and regulator load
cres vrect nres 4.7n
resr nres 0 0.1
irail vrect 0 {irail}
vctlm vrect vctl 0

* The rail is held at vdd until the tank has rung up, then released.
vhold nhold 0 {vdd}
shold nhold vrect nrel 0 swhold
vrel nrel 0 pwl(0 1 {release} 1 {release+1n} 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e10

* bench bias and control levels
ibias vrect vbn 5u
xbias vbn vbn 0 0 sg13_hv_nmos w=4u l=2u
ven enr 0 {vdd}
ren enr en_hv 1k
vc0 c0r 0 {b0*vdd}
rc0 c0r c0 1k
vc1 c1r 0 {b1*vdd}
rc1 c1r c1 1k
vc2 c2r 0 {b2*vdd}
rc2 c2r c2 1k
vc3 c3r 0 {b3*vdd}
rc3 c3r c3 1k

* core
xbridge ac1 ac2 vrect 0 gp1 gp2 rect_bridge
xcompa ac1 vrect vctl 0 vbn en_hv toffa_in toffa_out gp1 rect_comparator
xcompb ac2 vrect vctl 0 vbn en_hv toffb_in toffb_out gp2 rect_comparator
xdelaya toffa_out toffa_in vctl 0 vbn c0 c1 c2 c3 rect_delay
xdelayb toffb_out toffb_in vctl 0 vbn c0 c1 c2 c3 rect_delay
xlatch ac1 vrect vctl 0 vbn gp1 early_hv rect_latch

.ic v(vrect)={vdd}

.control
set num_threads=1
save v(ac1) v(ac2) v(vrect) v(nres) v(gp1) v(gp2) v(early_hv) v(xbridge.limit) i(vtank) i(vtune) i(vctlm)
+ v(xbridge.gn1) v(xbridge.gn2) v(xcompa.cg) v(xcompb.cg) v(xcompa.acl) v(xcompb.acl)
+ v(xlatch.acg) v(xlatch.refg) v(xlatch.top) v(xlatch.acl)
+ v(xcompa.x1) v(xcompa.x1b) v(xcompb.x1) v(xcompb.x1b)

* servo on the rail slope after release, secant, three runs at most
let t_a = release_cs + 100n
let t_b = release_cs + 200n
let t_c = release_cs + 300n
let t_d = release_cs + 400n
let t_servo = release_cs + 400n
let amps = vector(3)
let slopes = vector(3)
let amps[0] = 0.5
let amps[1] = 0.6
let n = 0
while n lt 3
  let a = amps[n]
  alterparam amp = $&a
  reset
  tran 50p $&t_servo 0 50p
  let early_avg = -1
  let late_avg = -1
  meas tran early_avg avg v(vrect) from=$&t_a to=$&t_b
  meas tran late_avg avg v(vrect) from=$&t_c to=$&t_d
  if (early_avg lt 0) or (late_avg lt 0)
    echo "rect_core: servo run failed"
    quit 1
  end
  let slopes[n] = (late_avg - early_avg) / 200n
  setplot const
  let s = slopes[n]
  echo "servo amp $&a slope $&s V/s"
  if n = 1
    let amps[2] = amps[1] - slopes[1] * (amps[1] - amps[0]) / (slopes[1] - slopes[0])
    if amps[2] lt 0.3
      let amps[2] = 0.3
    end
    if amps[2] gt 1.2
      let amps[2] = 1.2
    end
  end
  let n = n + 1
end

* measured run at the last amplitude
let a = amps[2]
alterparam amp = $&a
reset
let t_start = release_cs + 200n
let t_stop = t_start + 2u
tran 50p $&t_stop 0 50p

let p_in = (v(ac1) - v(ac2)) * (i(vtank) - i(vtune))
let v_res = v(vrect) - v(nres)
let p_load = v(vrect) * irail_cs
let e_in = -1
let e_load = -1
let v_first = -1
let v_last = -1
let vrect_v = -1
let ictl = -1
meas tran e_in integ p_in from=$&t_start to=$&t_stop
meas tran e_load integ p_load from=$&t_start to=$&t_stop
meas tran v_first find v_res at=$&t_start
meas tran v_last find v_res at=$&t_stop
meas tran vrect_v avg v(vrect) from=$&t_start to=$&t_stop
meas tran ictl avg i(vctlm) from=$&t_start to=$&t_stop
if (e_in le 0) or (e_load le 0) or (v_first lt 0) or (v_last lt 0) or (vrect_v lt 0)
  echo "rect_core: efficiency measures failed"
  quit 1
end
let e_res = 0.5 * 4.7n * (v_last * v_last - v_first * v_first)
let efficiency_pct = 100 * (e_load + e_res) / e_in
let ictl_ua = ictl * 1e6

* turn-on delay of side A, last cycle
let dv_a = v(ac1) - v(vrect)
let t_gate = -1
let t_cross = -1
meas tran t_gate when v(gp1)=half fall=last
if t_gate lt 0
  echo "rect_core: no turn-on of side A"
  quit 1
end
let t_look = t_gate - 20n
meas tran t_cross when dv_a=0 rise=1 td=$&t_look
if (t_cross lt t_look) or (t_cross gt t_gate)
  echo "rect_core: no ac1 crossing before turn-on"
  quit 1
end
let comparator_delay_ns = (t_gate - t_cross) * 1e9

* largest gate-source and gate-drain voltage at the ac-driven devices
let gate_stress_v = 0
let gate_stress_device = 0
set gate_stress_by = none
let pair = vecmax(abs(v(gp1) - v(vrect)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 1
  set gate_stress_by = "xbridge.MP1 gate-source"
end
let pair = vecmax(abs(v(gp1) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 2
  set gate_stress_by = "xbridge.MP1 gate-drain"
end
let pair = vecmax(abs(v(gp2) - v(vrect)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 3
  set gate_stress_by = "xbridge.MP2 gate-source"
end
let pair = vecmax(abs(v(gp2) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 4
  set gate_stress_by = "xbridge.MP2 gate-drain"
end
let pair = vecmax(abs(v(xbridge.gn1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 5
  set gate_stress_by = "xbridge.MN1 gate-source"
end
let pair = vecmax(abs(v(xbridge.gn1) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 6
  set gate_stress_by = "xbridge.MN1 gate-drain"
end
let pair = vecmax(abs(v(xbridge.gn2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 7
  set gate_stress_by = "xbridge.MN2 gate-source"
end
let pair = vecmax(abs(v(xbridge.gn2) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 8
  set gate_stress_by = "xbridge.MN2 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xbridge.gn1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 9
  set gate_stress_by = "xbridge.MN3 gate-source"
end
let pair = vecmax(abs(v(vrect) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 10
  set gate_stress_by = "xbridge.MN3 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xbridge.gn2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 11
  set gate_stress_by = "xbridge.MN4 gate-source"
end
let pair = vecmax(abs(v(vrect) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 12
  set gate_stress_by = "xbridge.MN4 gate-drain"
end
let pair = vecmax(abs(v(xcompa.cg) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 13
  set gate_stress_by = "xcompa.MP2 gate-source"
end
let pair = vecmax(abs(v(xcompa.cg) - v(xcompa.x1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 14
  set gate_stress_by = "xcompa.MP2 gate-drain"
end
let pair = vecmax(abs(v(xcompa.cg) - v(xcompa.x1b)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 15
  set gate_stress_by = "xcompa.MP3 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 16
  set gate_stress_by = "xcompa.MN7 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xcompa.acl)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 17
  set gate_stress_by = "xcompa.MN7 gate-source"
end
let pair = vecmax(abs(v(xcompb.cg) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 18
  set gate_stress_by = "xcompb.MP2 gate-source"
end
let pair = vecmax(abs(v(xcompb.cg) - v(xcompb.x1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 19
  set gate_stress_by = "xcompb.MP2 gate-drain"
end
let pair = vecmax(abs(v(xcompb.cg) - v(xcompb.x1b)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 20
  set gate_stress_by = "xcompb.MP3 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 21
  set gate_stress_by = "xcompb.MN7 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xcompb.acl)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 22
  set gate_stress_by = "xcompb.MN7 gate-source"
end
let pair = vecmax(abs(v(xlatch.acg) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 23
  set gate_stress_by = "xlatch acg-ac1"
end
let pair = vecmax(abs(v(xlatch.acg) - v(xlatch.top)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 24
  set gate_stress_by = "xlatch acg-top"
end
let pair = vecmax(abs(v(xlatch.refg) - v(vrect)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 25
  set gate_stress_by = "xlatch refg-vrect"
end
let pair = vecmax(abs(v(xlatch.refg) - v(xlatch.top)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 26
  set gate_stress_by = "xlatch refg-top"
end
let pair = vecmax(abs(v(vrect) - v(xlatch.acl)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 27
  set gate_stress_by = "xlatch vrect-acl"
end
let pair = vecmax(abs(v(xbridge.limit) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 28
  set gate_stress_by = "xbridge.MP3 gate-drain"
end
let pair = vecmax(abs(v(xbridge.limit) - v(xbridge.gn1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 29
  set gate_stress_by = "xbridge.MP3 gate-source"
end
let pair = vecmax(abs(v(xbridge.limit) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 30
  set gate_stress_by = "xbridge.MP4 gate-drain"
end
let pair = vecmax(abs(v(xbridge.limit) - v(xbridge.gn2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 31
  set gate_stress_by = "xbridge.MP4 gate-source"
end
echo "gate_stress_v = $&gate_stress_v"
echo "gate_stress_device = $&gate_stress_device"
echo "gate stress set by $gate_stress_by"
echo "amp_v = $&a"
echo "vrect_v = $&vrect_v"
echo "efficiency_pct = $&efficiency_pct"
echo "ictl_ua = $&ictl_ua"
echo "comparator_delay_ns = $&comparator_delay_ns"
setplot const

* latch result at both ends of the code range
let t_latch = release_cs + 1u
let codes = vector(2)
let codes[1] = 15
let results = vector(2)
let m = 0
while m lt 2
  let c = codes[m]
  alterparam code = $&c
  reset
  tran 50p $&t_latch 0 50p
  let early_end = -1
  meas tran early_end find v(early_hv) at=$&t_latch
  if early_end lt 0
    echo "rect_core: latch read failed"
    quit 1
  end
  let results[m] = early_end gt half
  setplot const
  let m = m + 1
end
let early_code0 = results[0]
let early_code15 = results[1]
echo "early_code0 = $&early_code0"
echo "early_code15 = $&early_code15"
.endc
.end
