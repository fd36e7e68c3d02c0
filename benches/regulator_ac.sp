* Outrect regulator loop gain by double injection at the feedback tap

* rail through the source impedance
vsrc src 0 {vdd}
rsrc src vrect 10
cres vrect res 4.7n
resr res 0 0.1

* references, bias and power-good as in the supply
xbias vrect 0 vbn vbp vbnc vbpc bias_ok bias
xbgamp bg_inp bg_inn bg_drive vrect 0 vbn bias_ok bandgap_amp
xbgcore vrect 0 bg_drive bg_inp bg_inn vbg vref vpg ref_ok bandgap_core
xpgcomp fb vpg ref_ok vrect 0 vbn pg_hv pg_comp

* regulator, loop opened between fb and the OTA input
xota fb_ota vref ota_out vrect 0 vbn vbp vbnc vbpc reg_ota
xbuffer ota_out gate sense vrect 0 vbn bias_ok reg_buffer
xpower gate sense vrect 0 vreg fb v0p4 v0p2 reg_power
vinj fb_ota fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

iload vreg 0 {iload}

* supply state from rail steps, one nodeset block for slow_cold and one for the rest
.include $ROOT/benches/supply_state.inc

.control
set num_threads=1

* Newton from the supply state, with gmin and source stepping behind it. ngspice's last
* fallback, a short pseudo-transient that leaves the 400 pF output unsettled, is turned off,
* so a point that none of them finds ends the run.
optran 1 1 1 0 1u 0
save v(fb) v(fb_ota) v(vreg) i(vinj) v(gate) v(ota_out) v(vbg) v(bg_drive) v(vbn) v(ref_ok)

* a solution away from the running state leaves vreg off its mark
op
let vreg_op = op1.v(vreg)
let settled = (vreg_op gt 1.1) & (vreg_op lt 1.3)

set supply_nodes = ( $supply_nodes fb_ota )
.endc
.include $ROOT/benches/steady_point.inc
.control

* Tian: voltage run, then current run
alter vinj acmag=1
ac dec 40 100 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 100 1g

let tv = -ac1.v(fb)/ac1.v(fb_ota)
let ti = (1 + ac2.i(vinj))/(-ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
let loop_im = imag(loop)
let loop_re = real(loop)

let f_unity = -1
let deg_unity = -1000
if op1.settled & $op_steady
  meas ac f_unity when loop_db=0 fall=1
end
meas ac deg_unity find loop_deg when loop_db=0 fall=1

* wrap the phase at crossover into (-180, 180] before taking the margin
if f_unity gt 0
  let wrapped = deg_unity - 360*floor((deg_unity + 180)/360)
  let pm = 180 + wrapped
  let ugf = f_unity/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
end

* gain margin where the loop first turns negative real above crossover
let f_flip = -1
let re_flip = 1
if f_unity gt 0
  meas ac f_flip when loop_im=0 cross=1 from=$&f_unity
end
if f_flip gt 0
  meas ac re_flip find loop_re at=$&f_flip
  if re_flip ge 0
    let f_flip = -1
    meas ac f_flip when loop_im=0 cross=2 from=$&f_unity
  end
end
if f_flip gt 0
  let margin_db = 0
  meas ac margin_db find loop_db at=$&f_flip
  let gain_margin = -margin_db
  echo "gm_db = $&gain_margin"
end
.endc

.end
