* Columns for outrect.measure, in the order of its EFFICIENCY_COLUMNS
.control
linearize
let vac = v(ac1) - v(ac2)
let vres = v(vrect) - v(nres)
let vpa = v(ac1) - v(vrect)
let vpb = v(ac2) - v(vrect)
wrdata waveform.txt vac i(vtank) v(vrect) i(vsupplymeter) i(vpreset) vres i(vctlmeter)
+ vpa @n.xrectifier.xbridge.xmp1.nsg13_hv_pmos[ids] vpb @n.xrectifier.xbridge.xmp2.nsg13_hv_pmos[ids]
+ v(ac1) @n.xrectifier.xbridge.xmn1.nsg13_hv_nmos[ids] v(ac2) @n.xrectifier.xbridge.xmn2.nsg13_hv_nmos[ids]
.endc
