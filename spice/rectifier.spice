* Outrect active rectifier with its trim, latch and domain crossings
.subckt rectifier ac1 ac2 vrect vctl vss vcore vbn code0 code1 code2 code3 early

xbridge ac1 ac2 vrect vss gp1 gp2 rect_bridge

* side A on ac1, side B on ac2
xcompa ac1 vrect vctl vss vbn en_hv toffa_in toffa_out gp1 rect_comparator
xcompb ac2 vrect vctl vss vbn en_hv toffb_in toffb_out gp2 rect_comparator
xdelaya toffa_out toffa_in vctl vss vbn c0 c1 c2 c3 rect_delay
xdelayb toffb_out toffb_in vctl vss vbn c0 c1 c2 c3 rect_delay

* early/late sense on side A
xlatch ac1 vrect vctl vss vbn gp1 early_hv rect_latch

* enable and crossings
xsuper vrect vctl vss vbn vcore en_hv vcore_ok supervisor
xup0 code0 vcore vcore_ok vctl vss c0 level_up
xup1 code1 vcore vcore_ok vctl vss c1 level_up
xup2 code2 vcore vcore_ok vctl vss c2 level_up
xup3 code3 vcore vcore_ok vctl vss c3 level_up
xdown early_hv vcore vss early level_down

.ends rectifier
