* Trim code whose turn-off lands on the switch current's zero crossing, rectifier core on a held rail
.param code=8 amp=0.55
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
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

* reservoir and load, rail held at vdd through 1 ohm
cres vrect nres 4.7n
resr nres 0 0.1
irail vrect 0 {irail}
vhold nhold 0 {vdd}
rhold nhold vrect 1

* bench bias and control levels
ibias vrect vbn 5u
xbias vbn vbn 0 0 sg13_hv_nmos w=4u l=2u
ven enr 0 {vdd}
ren enr en_hv 1k
vc0 c0r 0 {b0*vdd}
rc0 c0r c0 1k
vc1 c1r 0 {b1*vdd}
rc1 c1r c1 1k
vc2 c2r 0 {b2*vdd}
rc2 c2r c2 1k
vc3 c3r 0 {b3*vdd}
rc3 c3r c3 1k

* core
xbridge ac1 ac2 vrect 0 gp1 gp2 rect_bridge
xcompa ac1 vrect vrect 0 vbn en_hv toffa_in toffa_out gp1 rect_comparator
xcompb ac2 vrect vrect 0 vbn en_hv toffb_in toffb_out gp2 rect_comparator
xdelaya toffa_out toffa_in vrect 0 vbn c0 c1 c2 c3 rect_delay
xdelayb toffb_out toffb_in vrect 0 vbn c0 c1 c2 c3 rect_delay
xlatch ac1 vrect vrect 0 vbn gp1 early_hv rect_latch

* Every run starts from the zero state with the rail at vdd, since the operating point of
* the whole core does not converge and its transient fallback can stop.
.ic v(vrect)={vdd}

.control
set num_threads=1
save v(gp1) v(vrect) i(vtank) i(vtune) i(vhold)

* The tank rings up with 2L/R of about 0.25 us, so the last cycle of 1 us is read.
let t_end = 1u
let t_avg = 800n
let store = vector(6)

* One run at a code: turn-off error of side A, the gate crossing minus the zero crossing of
* the switch current extrapolated over the 2 ns before turn-off, as the latch bench takes it.
let errors = vector(16) * 0
let measured = vector(16) * 0
let conduction = vector(16) * 0
let codes = vector(4) * 0
let amps = vector(3) * 0
let holds = vector(2) * 0
let errors8 = vector(2) * 0
let amps[0] = 0.5
let amps[1] = 0.6
let t_zero = 0
let n = 0
let m = 0
let c = 8
while n lt 6
  if n lt 2
    let a = amps[n]
  else
    let c = codes[m]
  end
  if (n lt 2) or (measured[c] = 0)
    alterparam amp = $&a
    alterparam code = $&c
    reset
    tran 50p $&t_end 0 50p uic
    let i_switch = i(vtank) - i(vtune)
    let i_hold = 0
    let t_off = -1
    let t_turn_on = -1
    meas tran i_hold avg i(vhold) from=$&t_avg to=$&t_end
    meas tran t_off when v(gp1)=half rise=last
    let t_start = t_off - 60n
    meas tran t_turn_on when v(gp1)=half fall=1 td=$&t_start
    let t_fit1 = t_off - 2n
    let t_fit2 = t_off - 1n
    let i_fit1 = 0
    let i_fit2 = 0
    meas tran i_fit1 find i_switch at=$&t_fit1
    meas tran i_fit2 find i_switch at=$&t_fit2
    if (t_off lt 0) or (t_turn_on lt t_start) or (t_turn_on gt t_off) or (i_fit1 le i_fit2)
      echo "optimum: no turn-off of side A at code $&c"
      quit 1
    end
    let store[0] = i_hold
    let store[1] = t_off - (t_fit2 + i_fit2 * 1n / (i_fit1 - i_fit2))
    let store[2] = t_off - t_turn_on
    let store[3] = t_fit2 + i_fit2 * 1n / (i_fit1 - i_fit2) - t_turn_on
    setplot const
    let e_ns = store[1] * 1e9
    if n lt 2
      let holds[n] = store[0]
      let errors8[n] = store[1]
      let h = holds[n]
      echo "servo amp $&a hold current $&h A, error at code 8 $&e_ns ns"
    else
      let errors[c] = store[1]
      let conduction[c] = store[2]
      let measured[c] = 1
      if m lt 2
        let t_zero = store[3]
      end
      echo "error_code$&c = $&e_ns"
    end
  end

  * secant on the hold current, then the two codes around the zero, then code 0
  if n = 1
    let amps[2] = amps[1] - holds[1] * (amps[1] - amps[0]) / (holds[1] - holds[0])
    if amps[2] lt 0.3
      let amps[2] = 0.3
    end
    if amps[2] gt 1.2
      let amps[2] = 1.2
    end
    let a = amps[2]
    let e8 = errors8[0] + (errors8[1] - errors8[0]) * (amps[2] - amps[0]) / (amps[1] - amps[0])
    let guess = 8 - e8 / 0.45n
    let codes[0] = floor(guess)
    if codes[0] lt 0
      let codes[0] = 0
    end
    if codes[0] gt 14
      let codes[0] = 14
    end
    let codes[1] = codes[0] + 1
    let m = -1
  end
  if n gt 1
    if m = 1
      let low = codes[0]
      let high = codes[1]
      let moved = 0
      if (errors[low] gt 0) and (low gt 0)
        let codes[0] = low - 1
        let codes[1] = low
        let moved = 1
      end
      if (errors[high] lt 0) and (high lt 15)
        let codes[0] = high
        let codes[1] = high + 1
        let moved = 1
      end
      if moved
        let m = -1
      else
        let codes[2] = 0
      end
    end
    if m = 2
      let n = 6
    end
  end
  let m = m + 1
  if n lt 2
    let n = n + 1
  else
    if n lt 6
      let n = 2
    end
  end
end

let low = codes[0]
let high = codes[1]
if (errors[low] gt 0) or (errors[high] lt 0)
  let e_low = errors[low] * 1e9
  let e_high = errors[high] * 1e9
  echo "optimum: zero crossing outside the code range, $&e_low ns at code $&low and $&e_high ns at code $&high"
  quit 1
end
let optimum_code = low - errors[low] / (errors[high] - errors[low])
let conduct_code0_pct = 100 * conduction[0] / t_zero
echo "amp_v = $&a"
echo "conduct_code0_pct = $&conduct_code0_pct"
echo "optimum_code = $&optimum_code"
.endc
.end
