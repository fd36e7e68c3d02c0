* Outrect supply: bias, bandgap, LDO and power-good

.subckt supply vrect vss vcore vreg v0p4 v0p2 pg vbn bias_ok

* bias lines
xbias vrect vss vbn vbp vbnc vbpc bias_ok bias

* bandgap and its references
xbgamp bg_inp bg_inn bg_drive vrect vss vbn bias_ok bandgap_amp
xbgcore vrect vss bg_drive bg_inp bg_inn vbg vref vpg ref_ok bandgap_core

* regulator loop
xota fb vref ota_out vrect vss vbn vbp vbnc vbpc reg_ota
xbuffer ota_out gate sense vrect vss vbn bias_ok reg_buffer
xpower gate sense vrect vss vreg fb v0p4 v0p2 reg_power

* power-good
xpgcomp fb vpg ref_ok vrect vss vbn pg_hv pg_comp
xpgshift pg_hv vcore vss pg level_down

* rail clamp, last so that the other blocks keep their mismatch draws
xclamp vrect vss vbn vbg ref_ok rail_clamp

.ends supply
