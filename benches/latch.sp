* rect_latch decision against the switch current zero crossing, bench-driven gates
.param amp=0.55
.param ton=0 wa=0 wb=0 active=0
.param irail={iload+0.35m}
.csparam half={vdd/2}

* carrier, coil and tuning
vcar src ac2 sin(0 {amp} 10meg)
rs src n1 5
lcoil n1 n2 1u
rcoil n2 ntank 3.14
vtank ntank ac1 0
ctune ac1 ntune 250p
vtune ntune ac2 0

* The rail is held at vdd through 1 ohm so every gate timing sees the same rail.
cres vrect nres 4.7n
resr nres 0 0.1
irail vrect 0 {irail}
vhold nhold 0 {vdd}
rhold nhold vrect 1

* switch gates, low (on) from ton for wa on side A and wb on side B
vga ga 0 pulse({vdd} {vdd*(1-active)} {ton-0.25n} 0.5n 0.5n {wa} 100n)
rga ga gp1 50
vgb gb 0 pulse({vdd} {vdd*(1-active)} {ton+50n-0.25n} 0.5n 0.5n {wb} 100n)
rgb gb gp2 50

* bench bias
ibias vrect vbn 5u
xbias vbn vbn 0 0 sg13_hv_nmos w=4u l=2u

xbridge ac1 ac2 vrect 0 gp1 gp2 rect_bridge
xlatch ac1 vrect vrect 0 vbn gp1 early_hv rect_latch

* The sample node and the two auto-zeroed amplifier inputs have no DC path while the switch
* is off, and the output stages are bistable, so the operating point is solved with the
* floating nodes held (top at the rail, amplifier inputs near their auto-zero level) and
* the bistable nodes started in one state. The first conduction phase auto-zeroes them.
.ic v(xlatch.top)={vdd} v(xlatch.a1)=0.8 v(xlatch.a2)=0.8
.nodeset v(ac1)=0 v(ac2)=0 v(xbridge.gn1)=0 v(xbridge.gn2)=0
.nodeset v(xlatch.m)=0 v(xlatch.mb)={vdd} v(xlatch.sl)={vdd} v(xlatch.sb)=0

.control
set num_threads=1
save v(ac1) v(vrect) v(gp1) v(early_hv) i(vtank) i(vtune)
let t_end = 600n
let period = 100n
let store = vector(4)

* passive run for the phase of side A conduction
tran 50p $&t_end 0 50p
let dv = v(ac1) - v(vrect)
let t_rise = -1
let t_fall = -1
meas tran t_rise when dv=0 rise=last
meas tran t_fall when dv=0 fall=last
if (t_rise lt 0) or (t_fall lt 0)
  echo "latch: no passive conduction"
  quit 1
end
let store[0] = t_rise - floor(t_rise / period) * period
let store[1] = t_fall - t_rise - floor((t_fall - t_rise) / period) * period
setplot const
let t_on = store[0] + 300n
let w_late = store[1] + 4n

* The active runs end 60 ns after their third turn-on, so the last turn-off of side A is the
* one whose zero crossing is measured, and its decision is read 55 ns after that turn-on,
* when ac1 has fallen and the latch has passed it to early_hv.
let t_end = t_on + 260n
let t_read = t_on + 255n

* Active run with a late turn-off to centre the search. Each swept run then takes its own
* zero crossing from the switch current extrapolated over the 2 ns before turn-off, because
* the crossing moves with the turn-off timing of earlier cycles.
alterparam active = 1
alterparam ton = $&t_on
alterparam wa = $&w_late
alterparam wb = $&w_late
reset
tran 50p $&t_end 0 50p
let i_switch = i(vtank) - i(vtune)
let t_gate = -1
let t_zero = -1
meas tran t_gate when v(gp1)=half fall=last
let t_look = t_gate + 2n
meas tran t_zero when i_switch=0 fall=1 td=$&t_look
if (t_gate lt 0) or (t_zero lt t_look)
  echo "latch: no current zero crossing"
  quit 1
end
let store[2] = t_zero
setplot const
let t_zero = store[2]
let w_zero = t_zero - floor((t_zero - t_on) / period) * period - t_on

* bounded bisection on a 0.1 ns grid from 4 ns early to 1 ns late
let k_low = -40
let k_high = 10
let decisions = vector(2)
let offsets = vector(2)
let zeros = vector(2)
let n = 0
let runs = 0
while n lt 8
  if n = 0
    let k = k_low
  end
  if n = 1
    let k = k_high
  end
  if n gt 1
    let k = floor((k_low + k_high) / 2)
  end
  let w = w_zero + k * 0.1n
  alterparam wa = $&w
  alterparam wb = $&w_zero
  reset
  tran 50p $&t_end 0 50p
  let t_off = -1
  let t_turn_on = -1
  let early_end = -1
  meas tran t_off when v(gp1)=half rise=last
  meas tran t_turn_on when v(gp1)=half fall=last
  meas tran early_end find v(early_hv) at=$&t_read
  let i_switch = i(vtank) - i(vtune)
  let t_fit1 = t_off - 2n
  let t_fit2 = t_off - 1n
  let i_fit1 = 0
  let i_fit2 = 0
  meas tran i_fit1 find i_switch at=$&t_fit1
  meas tran i_fit2 find i_switch at=$&t_fit2
  if (t_off lt 0) or (t_turn_on lt 0) or (early_end lt 0) or (i_fit1 le i_fit2)
    echo "latch: run failed"
    quit 1
  end
  let t_zero_run = t_fit2 + i_fit2 * 1n / (i_fit1 - i_fit2)
  let store[0] = early_end gt half
  let store[1] = t_off - t_zero_run
  let store[3] = t_zero_run - floor(t_zero_run / period) * period
  setplot const
  let decision = store[0]
  let offset = store[1]
  let runs = runs + 1
  if n lt 2
    let decisions[n] = decision
    let offsets[n] = offset
    let zeros[n] = store[3]
  end
  if n = 1
    if decisions[0] = decisions[1]
      let low_decision = decisions[0]
      echo "latch: no flip between 4 ns early and 1 ns late, early $&low_decision at both ends"
      quit 1
    end
  end
  if n gt 1
    if decision = decisions[0]
      let k_low = k
      let offsets[0] = offset
      let zeros[0] = store[3]
    else
      let k_high = k
      let offsets[1] = offset
      let zeros[1] = store[3]
    end
  end
  if k_high - k_low le 1
    let n = 8
  else
    let n = n + 1
  end
end

let boundary_ns = (offsets[0] + offsets[1]) / 2 * 1e9
let zero_cross_ns = (zeros[0] + zeros[1]) / 2 * 1e9
let early_before = decisions[0]
echo "early_before_zero = $&early_before"
echo "latch_runs = $&runs"
echo "zero_cross_ns = $&zero_cross_ns"
echo "boundary_ns = $&boundary_ns"
.endc
.end
