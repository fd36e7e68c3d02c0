* Outrect supply from a rail step, every node written once it has settled

.include $ROOT/spice/supply.spice

* rail step through the source impedance
vsrc src 0 pwl(0 0 1u {vdd})
rsrc src vrect 10
cres vrect res 4.7n
resr res 0 0.1

xsupply vrect 0 vreg vreg v0p4 v0p2 pg vbn bias_ok supply
iload vreg 0 pwl(0 0 1u {iload})

.control
set num_threads=1
* vreg was flat from 20 us on at tt, so only the last 0.1 us is kept, as text
tran 10n 40u 39.9u
set filetype=ascii
write state.raw
meas tran vreg_end find v(vreg) at=40u
meas tran vbg_end find v(xsupply.vbg) at=40u
.endc
.end
