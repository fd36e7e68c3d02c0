* Vectors of the efficiency measurement and its loss split
.save v(ac1) v(ac2) v(vrect) v(nres) v(done) v(code0) v(code1) v(code2) v(code3)
+ i(vtank) i(vctlmeter) i(vsupplymeter)
+ @n.xrectifier.xbridge.xmp1.nsg13_hv_pmos[ids] @n.xrectifier.xbridge.xmp2.nsg13_hv_pmos[ids]
+ @n.xrectifier.xbridge.xmn1.nsg13_hv_nmos[ids] @n.xrectifier.xbridge.xmn2.nsg13_hv_nmos[ids]
+ i(vpreset)
