* Outrect's rectifier and supply wired as in outrect, with meters on the rail's two feeds
* and the next stages of its outputs; the deck adds the code source (cal_io or the bench)
vctlmeter vrect vctl 0
vsupplymeter vrect vsupply 0
xrectifier ac1 ac2 vrect vctl 0 vreg vbn code0 code1 code2 code3 early rectifier
xsupply vsupply 0 vreg vreg v0p4 v0p2 pg vbn bias_ok supply

* next stages: a logic input on pg and done (the kit's pin order is X A VDD VSS), a comparator
* gate on each tap
xpgload pgbuf pg vreg 0 sg13g2_buf_1
xdoneload donebuf done vreg 0 sg13g2_buf_1
ctap4 v0p4 0 20f
ctap2 v0p2 0 20f
