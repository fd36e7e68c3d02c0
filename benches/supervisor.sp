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

.control
set num_threads=1
save vrect vcore en_hv vcore_ok lu_out ld_out xsup.uv_ok i(vsup_rect) i(vsup_ctl) lu2_out vcore_ok2 rail2_src core2_src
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

print uvlo_rise_v uvlo_fall_v en_rise_v vcore_ok_rise_v isup_ua
print level_up_low_before_vcore level_down_ok
echo "lu_before $&lu_before lu2_before $&lu2_before lu_after $&lu_after ld_high $&ld_high"
.endc
.end
