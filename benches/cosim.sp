Outrect cosim: cal_logic search and rerun through the stdcell interface

.model cal_cosim d_cosim simulation="$ROOT/build/cosim/cal_logic.so" delay=100p
.include $ROOT/spice/cal_io.spice

* 1.2 V domain
vreg_src reg_src 0 {vcore}
rreg reg_src vreg 2
creg vreg 0 100p

* 10 MHz clock
vclk clk_src 0 pulse(0 {vcore} 20n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50

* pg high, low for 2 us, high again
vpg pg_src 0 pwl(0 0 1u 0 1.005u {vcore} 9u {vcore} 9.005u 0 11u 0 11.005u {vcore})
rpg pg_src pg 1k

* bench latch: early while the applied code is below 12, so the search ends at 11
bearly early_src 0 v={vcore}*((v(code3)>0.6)*8 + (v(code2)>0.6)*4 + (v(code1)>0.6)*2 + (v(code0)>0.6) < 11.5 ? 1 : 0)
rearly early_src early 1k
cearly early 0 2p

xcal clk pg early code0 code1 code2 code3 done vreg 0 cal_io

* each code bit drives one level_up, done leaves the block
vctl ctl_src 0 {vdd}
rctl ctl_src ctl 10
vok ok_src 0 {vdd}
rok ok_src ok 1k
xshift0 code0 vreg ok ctl 0 shift0 level_up
xshift1 code1 vreg ok ctl 0 shift1 level_up
xshift2 code2 vreg ok ctl 0 shift2 level_up
xshift3 code3 vreg ok ctl 0 shift3 level_up
cdone done 0 100f

.control
set num_threads=1
* the XSPICE logic drops trtol to 1 for the whole circuit, so the standard 7 is put back
set xtrtol=7
save pg done code0 code1 code2 code3 shift0 shift1 shift2 shift3
tran 1n 20u

let t_pg = -1
let t_done = -1
let t_pg_fall = -1
let t_done_again = -1
meas tran t_pg when v(pg)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_pg_fall when v(pg)=0.6 fall=1
meas tran t_done_again when v(done)=0.6 rise=2
let t_trial = -1
meas tran t_trial when v(shift3)=1.25 rise=1
if t_pg lt 0 or t_done lt 0 or t_pg_fall lt 0 or t_done_again lt 0 or t_trial lt 0
  echo "cosim: pg or done edge missing"
  quit 1
end

* code read from the level_up outputs
let done_low = 10
meas tran b0 find v(shift0) at=8.5u
meas tran b1 find v(shift1) at=8.5u
meas tran b2 find v(shift2) at=8.5u
meas tran b3 find v(shift3) at=8.5u
let code_first = (b0 gt 1.25) + 2*(b1 gt 1.25) + 4*(b2 gt 1.25) + 8*(b3 gt 1.25)
meas tran l0 find v(shift0) at=10.5u
meas tran l1 find v(shift1) at=10.5u
meas tran l2 find v(shift2) at=10.5u
meas tran l3 find v(shift3) at=10.5u
meas tran done_low find v(done) at=10.5u
let code_low = (l0 gt 1.25) + 2*(l1 gt 1.25) + 4*(l2 gt 1.25) + 8*(l3 gt 1.25)
meas tran a0 find v(shift0) at=19.9u
meas tran a1 find v(shift1) at=19.9u
meas tran a2 find v(shift2) at=19.9u
meas tran a3 find v(shift3) at=19.9u
let code_again = (a0 gt 1.25) + 2*(a1 gt 1.25) + 4*(a2 gt 1.25) + 8*(a3 gt 1.25)

let code_final = code_first
let done_us = (t_done - t_pg)*1e6
let first_trial_us = (t_trial - t_pg)*1e6
let rerun_ok = (code_low eq 0) and (done_low lt 0.3) and (code_again eq 11) and (t_done_again gt t_pg_fall)
print code_final done_us first_trial_us rerun_ok
echo "code after rerun $&code_again, code while pg low $&code_low"
.endc
.end
