* Outrect 1.2 V rail noise, 100 Hz to 100 kHz

* rail through the source impedance
vsrc src 0 dc {vdd} ac 1
rsrc src vrect 10
cres vrect res 4.7n
resr res 0 0.1

* supply leaves as in supply.spice
xbias vrect 0 vbn vbp vbnc vbpc bias_ok bias
xbgamp bg_inp bg_inn bg_drive vrect 0 vbn bias_ok bandgap_amp
xbgcore vrect 0 bg_drive bg_inp bg_inn vbg vref vpg ref_ok bandgap_core
xota fb vref ota_out vrect 0 vbn vbp vbnc vbpc reg_ota
xbuffer ota_out gate sense vrect 0 vbn bias_ok reg_buffer
xpower gate sense vrect 0 vreg fb v0p4 v0p2 reg_power
xpgcomp fb vpg ref_ok vrect 0 vbn pg_hv pg_comp
iload vreg 0 {iload}

* supply state from rail steps, one nodeset block for slow_cold and one for the rest
.include $ROOT/benches/supply_state.inc

* lone string unit and vbn diode, to show that the kit's rppd and MOS models make noise
ircheck 0 rcheck dc 10u ac 1
xrcheck rcheck 0 0 rppd w=1e-6 l=77e-6 m=1 b=0
imcheck 0 mcheck dc 5u
xmcheck mcheck mcheck 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
* without these Newton fails at slow_cold, though the supply alone converges
.nodeset v(rcheck)=0.2 v(mcheck)=0.8

* KLU breaks .noise
.options sparse

.control
set num_threads=1

* Newton from the supply state, with gmin and source stepping behind it. ngspice's last
* fallback, a short pseudo-transient that leaves the 400 pF output unsettled, is turned off,
* so a point that none of them finds ends the run.
optran 1 1 1 0 1u 0
op
let vreg_op = op1.v(vreg)
let settled = (vreg_op gt 1.1) & (vreg_op lt 1.3)

.endc
.include $ROOT/benches/steady_point.inc
.control

* .noise writes nothing while a save list stands
delete all

let vreg_total = -1
noise v(vreg) vsrc dec 20 100 100k
let vreg_total = noise2.onoise_total
if op1.settled & $op_steady & (vreg_total gt 0)
  let vreg_uv = vreg_total*1e6
  echo "vreg_noise_uvrms = $&vreg_uv"
end

* the resistor alone, to hold against 4kTR over the same band
noise v(rcheck) ircheck dec 20 100 100k
let r_uv = noise4.onoise_total*1e6
let r_kohm = op1.v(rcheck)/10e-3
echo "rppd_noise_uvrms = $&r_uv"
echo "rppd_kohm = $&r_kohm"

noise v(mcheck) vsrc dec 20 100 100k
let m_uv = noise6.onoise_total*1e6
echo "nmos_noise_uvrms = $&m_uv"
.endc

.end
