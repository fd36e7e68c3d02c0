* Outrect: rectifier, supply and the calibration logic's cosim wrapper
* cal_io refers to the d_cosim model cal_cosim, which the deck defines with the library's path

.subckt outrect ac1 ac2 vrect vss vreg v0p4 v0p2 pg clk code0 code1 code2 code3 done
* control supply tied to the rail here; benches that measure it instantiate the three blocks
xrectifier ac1 ac2 vrect vrect vss vreg vbn code0 code1 code2 code3 early rectifier
xsupply vrect vss vreg vreg v0p4 v0p2 pg vbn bias_ok supply
xlogic clk pg early code0 code1 code2 code3 done vreg vss cal_io
.ends outrect
