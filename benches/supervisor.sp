Outrect supervisor, level_up and level_down through a rail ramp

* rail ramp through a source resistance
vramp ramp 0 pwl(0 0 20u {vdd} 30u {vdd} 50u 0)
rramp ramp vrect 1k
crect vrect 0 20p
vsup_rect vrect sup_rect 0
vsup_ctl vrect sup_ctl 0
vshift_ctl vrect shift_ctl 0

* bench bias that starts near 1.0 V of rail
bbias vrect vbn i=5u*min(max((v(vrect)-0.9)/0.2,0),1)
xbias vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* 1.2 V domain, full once the rail passes 1.6 V
bcore core_src 0 v=max(0,min(v(vrect)-0.4,{vcore}))
rcore core_src vcore 100
ccore vcore 0 10p

xsup sup_rect sup_ctl 0 vbn vcore en_hv vcore_ok supervisor

* worst case for the shifter: its input follows vcore up
rin vcore lu_in 10k
xlu lu_in vcore vcore_ok shift_ctl 0 lu_out level_up
xlu_b 0 vcore vcore_ok shift_ctl 0 lu_b level_up
xlu_c 0 vcore vcore_ok shift_ctl 0 lu_c level_up
xlu_d 0 vcore vcore_ok shift_ctl 0 lu_d level_up
xload_p lu_load lu_out shift_ctl shift_ctl sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xload_n lu_load lu_out 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1

* level_down carries en_hv into a stdcell input
xld en_hv vcore 0 ld_out level_down
xld_load ld_load ld_out vcore 0 sg13g2_buf_1

* second copy on a rail that is already up, shifter nodes set the wrong way
vrail2 rail2_src 0 {vdd}
rrail2 rail2_src rail2 1k
crail2 rail2 0 20p
bbias2 rail2 vbn2 i=5u
xbias2 vbn2 vbn2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
vcore2 core2_src 0 pwl(0 0 5u 0 10u {vcore})
rcore2 core2_src vcore2 100
ccore2 vcore2 0 10p
xsup2 rail2 rail2 0 vbn2 vcore2 en2 vcore_ok2 supervisor
rin2 vcore2 lu2_in 10k
xlu2 lu2_in vcore2 vcore_ok2 rail2 0 lu2_out level_up
xload2_p lu2_load lu2_out rail2 rail2 sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xload2_n lu2_load lu2_out 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ic v(xlu2.out_n)=0 v(xlu2.out_p)={vdd} v(lu2_out)={vdd}

* passive start of the rectifier core at the carrier that holds {vdd} actively
.param amp=0 enable=1 hold=1 keep=1 release=0.5u passive_load=0 hold_level={vdd}
.csparam release_cs={release}
.csparam vdd_cs={vdd}
vcar pcar pac2 sin(0 {amp} 10meg)
rcar pcar pn1 5
lcar pn1 pn2 1u
rcoil pn2 ptank 3.14
vtank ptank pac1 0
ctune pac1 pac2 250p
cres prail pres 4.7n
resr pres 0 0.1
* the rest of the chip is its quiescent allocation outside the core, about 0.1 mA, in the
* active runs and in the passive start alike; the load on vreg is off until vreg is up
bload prail 0 i={iload*(1-passive_load) + 0.1m}*min(1, max(v(prail), 0)/0.6)
vphold pholdsrc 0 {hold_level}
sphold pholdsrc prail pholdgate 0 swphold
vpholdgate pholdgate 0 pwl(0 {hold} {release} {hold} {release+1n} {keep})
.model swphold sw vt=0.5 vh=0.1 ron=1 roff=1e12
bpbias prail pvbn i=5u*min(max((v(prail)-0.9)/0.2,0),1)
xpbias pvbn pvbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
ben penr 0 v={enable}*max(v(prail), 0)
ren penr pen 1k
xpbridge pac1 pac2 prail 0 pgp1 pgp2 rect_bridge
xpcompa pac1 prail prail 0 pvbn pen ptoffa_in ptoffa_out pgp1 rect_comparator
xpcompb pac2 prail prail 0 pvbn pen ptoffb_in ptoffb_out pgp2 rect_comparator
xpdelaya ptoffa_out ptoffa_in prail 0 pvbn 0 0 0 0 rect_delay
xpdelayb ptoffb_out ptoffb_in prail 0 pvbn 0 0 0 0 rect_delay

.control
set num_threads=1
let uvlo_keep = vector(2)
save vrect vcore en_hv vcore_ok lu_out ld_out xsup.uv_ok i(vsup_rect) i(vsup_ctl) lu2_out vcore_ok2 rail2_src core2_src prail
tran 5n 52u
let vdd_value = v(rail2_src)[0]
let vcore_value = v(core2_src)[length(core2_src) - 1]

* edges, taken once the rail is above 0.8 V where the logic has left subthreshold
let uv_edge = v(xsup.uv_ok) - 0.5*v(vrect)
let en_edge = v(en_hv) - 0.5*v(vrect)
let ok_edge = v(vcore_ok) - 0.5*v(vrect)
let t_live = -1
let t_uv_rise = -1
let t_uv_fall = -1
let t_en_rise = -1
let t_ok_rise = -1
meas tran t_live when v(vrect)=0.8 rise=1
if t_live lt 0
  echo "supervisor: the rail never reached 0.8 V"
  quit 1
end
meas tran t_uv_rise when uv_edge=0 rise=1 td=$&t_live
meas tran t_en_rise when en_edge=0 rise=1 td=$&t_live
meas tran t_ok_rise when ok_edge=0 rise=1 td=$&t_live
meas tran t_uv_fall when uv_edge=0 fall=1 td=30u
if t_uv_rise lt 0 or t_uv_fall lt 0 or t_en_rise lt 0 or t_ok_rise lt 0
  echo "supervisor: an edge is missing"
  quit 1
end
meas tran uvlo_rise_v find v(vrect) at=$&t_uv_rise
meas tran uvlo_fall_v find v(vrect) at=$&t_uv_fall
meas tran en_rise_v find v(vrect) at=$&t_en_rise
meas tran vcore_ok_rise_v find v(vcore) at=$&t_ok_rise

* supply current on the plateau
let isup = i(vsup_rect) + i(vsup_ctl)
meas tran isup_avg avg isup from=24u to=29u
let isup_ua = isup_avg*1e6

* shifter held low until vcore_ok, then following its input
let lu_before = 10
let lu_after = 0
let lu2_ok_time = -1
let lu2_before = 10
meas tran lu_before max v(lu_out) from=0 to=$&t_ok_rise
meas tran lu_after find v(lu_out) at=28u
meas tran lu2_ok_time when v(vcore_ok2)=0.5*vdd_value rise=1
if lu2_ok_time gt 0
  meas tran lu2_before max v(lu2_out) from=50n to=$&lu2_ok_time
end
let level_up_low_before_vcore = (lu_before lt 0.4) and (lu2_before lt 0.4) and (lu_after gt 0.9*vdd_value)

* level_down swing
let ld_high = 0
meas tran ld_high find v(ld_out) at=28u
let level_down_ok = ld_high gt 0.95*vcore_value

let uvlo_keep[0] = uvlo_rise_v
print uvlo_rise_v uvlo_fall_v en_rise_v vcore_ok_rise_v isup_ua
print level_up_low_before_vcore level_down_ok
echo "lu_before $&lu_before lu2_before $&lu2_before lu_after $&lu_after ld_high $&ld_high"
setplot const

* carrier that holds the rail actively: rail held, released, slope at two amplitudes, secant
let t_a = release_cs + 100n
let t_b = release_cs + 200n
let t_c = release_cs + 300n
let t_d = release_cs + 400n
let amps = vector(3)
let slopes = vector(2)
* first amplitudes scale with the rail: 0.3 V holds about 2 V, and the pair brackets the answer
let amps[0] = 0.15 * vdd_cs
let amps[1] = 0.2 * vdd_cs
let n = 0
alterparam keep = 0
while n lt 2
  let a = amps[n]
  alterparam amp = $&a
  reset
  tran 50p $&t_d 0 50p
  let early_avg = -1
  let late_avg = -1
  meas tran early_avg avg v(prail) from=$&t_a to=$&t_b
  meas tran late_avg avg v(prail) from=$&t_c to=$&t_d
  if (early_avg lt 0) or (late_avg lt 0)
    echo "supervisor: servo run failed"
    quit 1
  end
  let slopes[n] = (late_avg - early_avg) / 200n
  setplot const
  let s = slopes[n]
  echo "servo amp $&a slope $&s V/s"
  let n = n + 1
end
* both amplitudes below the rail leave the same slope, and the secant would have no meaning
if abs(slopes[1] - slopes[0]) lt 0.05 * abs(slopes[0])
  echo "supervisor: the carrier did not reach the rail at either amplitude"
  quit 1
end
let amps[2] = amps[1] - slopes[1] * (amps[1] - amps[0]) / (slopes[1] - slopes[0])
let a = amps[2]
echo "amp_v = $&a"

* passive rail with en_hv low: the same hold and release at two rails, and the rail where the
* slope after release is zero, so the rail's slow passive approach need not be waited for
alterparam amp = $&a
alterparam enable = 0
alterparam passive_load = 1
let levels = vector(2)
let passive_slopes = vector(2)
let levels[0] = 1.2
let levels[1] = 1.6
let n = 0
while n lt 2
  let v_hold = levels[n]
  alterparam hold_level = $&v_hold
  reset
  tran 0.2n $&t_d 0 0.2n
  let early_avg = -1
  let late_avg = -1
  meas tran early_avg avg v(prail) from=$&t_a to=$&t_b
  meas tran late_avg avg v(prail) from=$&t_c to=$&t_d
  if (early_avg lt 0) or (late_avg lt 0)
    echo "supervisor: passive run failed"
    quit 1
  end
  let passive_slopes[n] = (late_avg - early_avg) / 200n
  setplot const
  let s = passive_slopes[n]
  echo "passive run held at $&v_hold V: slope $&s V/s"
  let n = n + 1
end
let vrect_passive_v = levels[1] - passive_slopes[1] * (levels[1] - levels[0]) / (passive_slopes[1] - passive_slopes[0])
echo "vrect_passive_v = $&vrect_passive_v"
let trip_margin_v = vrect_passive_v - uvlo_keep[0]
echo "trip_margin_v = $&trip_margin_v"
.endc
.end
