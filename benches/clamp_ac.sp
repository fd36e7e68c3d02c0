* Outrect rail clamp: loop gain at three clamp currents, leakage and clamp voltage


* The clamp senses the rail on the pin that it shunts, so a series injection at that pin
* returns no loop gain (Tian's tv and ti are exact inverses). The chip side (clamp with the
* bias and bandgap that feed it) is therefore driven alone at the operating point, and the
* loop gain is its admittance times the rail's impedance: the link's 970 ohm Thevenin
* resistance against the 4.7 nF reservoir with its 0.1 ohm ESR.
.param link_ohm=970 reservoir=4.7n esr=0.1 vset=3.25
.param link_open={vdd + 1m*link_ohm}
.csparam link_ohm={link_ohm}
.csparam reservoir={reservoir}
.csparam esr={esr}
.csparam link_open={link_open}

* driven chip side: held at 3.0 V, then a slow ramp to 3.5 V for the static figures
vdrive drive 0 dc {vset} ac 0 pwl(0 0 20u 3.0 60u 3.0 560u 3.5)
rdrive drive chip 1m
vmeter chip clamp_rail 0
xbias chip 0 vbn vbp vbnc vbpc bias_ok bias
xbgamp bg_inp bg_inn bg_drive chip 0 vbn bias_ok bandgap_amp
xbgcore chip 0 bg_drive bg_inp bg_inn vbg vref vpg ref_ok bandgap_core
xclamp clamp_rail 0 vbn vbg ref_ok rail_clamp

* Newton needs a start near the running state, since the bias cell, the bandgap and the
* reference-valid cell each have a zero-current solution as well
.nodeset v(xbias.ng)=0.83 v(xbias.pd)={vset-0.84} v(vbn)=0.84
.nodeset v(vbg)=1.08 v(bg_drive)={vset-0.9} v(bg_inp)=0.68 v(bg_inn)=0.68
.nodeset v(xbgcore.pa)={vset-1.1} v(xbgcore.g)=1.4 v(xbgcore.okn)=0 v(ref_ok)={vset}
.nodeset v(xbgcore.su)={vset} v(xbgcore.thr)=0.68 v(vref)=0.6 v(vpg)=0.55
.nodeset v(xclamp.div)={vset/2.98} v(xclamp.vbgf)=1.08 v(xclamp.tail)=0.45 v(xclamp.d2)={vset-0.75}
.nodeset v(xclamp.a)={vset-0.75} v(xclamp.b)=0.45 v(xclamp.c)={vset-0.8} v(xclamp.gate)=0.9

.control
set num_threads=1
save v(chip) v(vbg) v(ref_ok) i(vmeter)

* static figures from the ramp, which passes 3.3 V at 360 us
tran 100n 560u
let leak = -1
let v_heavy = -1
let v_light = -1
let ok_min = -1
meas tran leak find i(vmeter) when v(chip)=3.2 rise=1 from=60u
meas tran v_heavy find v(chip) when i(vmeter)=2.5m rise=1 from=60u
meas tran v_light find v(chip) when i(vmeter)=0.25m rise=1 from=60u
meas tran ok_min min v(ref_ok) from=60u to=360u

* release point: the clamp against the corner's link, carrier set for the rail at 1 mA
let v_release = -1
let i_release = 0
let load_gap = i(vmeter) - (link_open - v(chip))/link_ohm
meas tran v_release find v(chip) when load_gap=0 rise=1 from=60u
if v_release gt 0
  let i_release = (link_open - v_release)/link_ohm
end
let i_release_ma = i_release*1e3
echo "release_clamp_ma = $&i_release_ma"
if (leak gt -1) & (ok_min gt 1.5)
  let leak_ua = leak*1e6
  echo "leak_ua = $&leak_ua"
end
if v_heavy gt 0
  echo "rail_at_2p5ma_v = $&v_heavy"
end
if v_light gt 0
  echo "rail_at_0p25ma_v = $&v_light"
end
set v_heavy = "$&v_heavy"
set v_light = "$&v_light"
set v_release = "$&v_release"
set i_release = "$&i_release"
set pm_release = 1000
set pm_heavy = 1000
set pm_light = 1000

* heavy clamp: operating point at the ramp's 2.5 mA rail, then the loop gain. The ramp lags
* the DC point a little, so the check on the current only asks for the active state.
if $v_heavy gt 0
  alterparam vset = $v_heavy
  reset
  op
  let i_op = i(vmeter)
  let i_op_ma = i_op*1e3
  echo "clamp_heavy_op_ma = $&i_op_ma"
  let valid = (i_op gt 2.5e-3/3) & (i_op lt 3*2.5e-3) & (v(ref_ok) gt v(chip)/2) & (v(vbg) gt 1.0) & (v(vbg) lt 1.15)
  set ok_heavy = "$&valid"
  alter vdrive acmag = 1
  ac dec 40 1k 1g
  alter vdrive acmag = 0
  let admittance = i(vmeter)/v(chip)
  let zres = esr + 1/(j(2*pi*frequency)*reservoir)
  let zrail = link_ohm*zres/(link_ohm + zres)
  let loop = admittance*zrail
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let f_unity = -1
  let deg_unity = -1000
  meas ac f_unity when loop_db=0 fall=1
  meas ac deg_unity find loop_deg when loop_db=0 fall=1
  let dc_db = loop_db[0]
  echo "loop_heavy_dc_db = $&dc_db"
  if $ok_heavy & (f_unity gt 0) & (abs(loop_deg[0]) lt 30)
    * the loop is positive real at DC, so the continuous phase gives the margin
    let pm = 180 + deg_unity
    let ugf = f_unity/1e6
    echo "pm_heavy_deg = $&pm"
    echo "ugf_heavy_mhz = $&ugf"
    set pm_heavy = "$&pm"
  end
end

* light clamp: operating point on the ramp's current, then the loop gain
if $v_light gt 0
  alterparam vset = $v_light
  reset
  op
  let i_op = i(vmeter)
  let i_op_ma = i_op*1e3
  echo "clamp_light_op_ma = $&i_op_ma"
  let valid = (i_op gt 0.25e-3/3) & (i_op lt 3*0.25e-3) & (v(ref_ok) gt v(chip)/2) & (v(vbg) gt 1.0) & (v(vbg) lt 1.15)
  set ok_light = "$&valid"
  alter vdrive acmag = 1
  ac dec 40 1k 1g
  alter vdrive acmag = 0
  let admittance = i(vmeter)/v(chip)
  let zres = esr + 1/(j(2*pi*frequency)*reservoir)
  let zrail = link_ohm*zres/(link_ohm + zres)
  let loop = admittance*zrail
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let f_unity = -1
  let deg_unity = -1000
  meas ac f_unity when loop_db=0 fall=1
  meas ac deg_unity find loop_deg when loop_db=0 fall=1
  let dc_db = loop_db[0]
  echo "loop_light_dc_db = $&dc_db"
  if $ok_light & (f_unity gt 0) & (abs(loop_deg[0]) lt 30)
    * the loop is positive real at DC, so the continuous phase gives the margin
    let pm = 180 + deg_unity
    let ugf = f_unity/1e6
    echo "pm_light_deg = $&pm"
    echo "ugf_light_mhz = $&ugf"
    set pm_light = "$&pm"
  end
end

* release point, where the corner's link meets the clamp
if $v_release gt 0
  alterparam vset = $v_release
  reset
  op
  let i_op = i(vmeter)
  let i_op_ma = i_op*1e3
  echo "clamp_release_op_ma = $&i_op_ma"
  let valid = (i_op gt $i_release/3) & (i_op lt 3*$i_release) & (v(ref_ok) gt v(chip)/2) & (v(vbg) gt 1.0) & (v(vbg) lt 1.15)
  set ok_release = "$&valid"
  alter vdrive acmag = 1
  ac dec 40 1k 1g
  alter vdrive acmag = 0
  let admittance = i(vmeter)/v(chip)
  let zres = esr + 1/(j(2*pi*frequency)*reservoir)
  let zrail = link_ohm*zres/(link_ohm + zres)
  let loop = admittance*zrail
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let f_unity = -1
  let deg_unity = -1000
  meas ac f_unity when loop_db=0 fall=1
  meas ac deg_unity find loop_deg when loop_db=0 fall=1
  let dc_db = loop_db[0]
  echo "loop_release_dc_db = $&dc_db"
  if $ok_release & (f_unity gt 0) & (abs(loop_deg[0]) lt 30)
    * the loop is positive real at DC, so the continuous phase gives the margin
    let pm = 180 + deg_unity
    let ugf = f_unity/1e6
    echo "pm_release_deg = $&pm"
    echo "ugf_release_mhz = $&ugf"
    set pm_release = "$&pm"
  end
end

* the worst point is the loop's figure; the release point exists only where the link
* can lift the rail into the clamp
if ($pm_heavy lt 1000) & ($pm_light lt 1000)
  let pm_worst = $pm_heavy
  if $pm_light lt pm_worst
    let pm_worst = $pm_light
  end
  if $pm_release lt pm_worst
    let pm_worst = $pm_release
  end
  echo "pm_deg = $&pm_worst"
end
.endc

.end
