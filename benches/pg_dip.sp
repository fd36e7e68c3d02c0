* Outrect power-good through a short vreg dip and a long fall

.include $ROOT/spice/supply.spice

* rail step through the source impedance
vsrc src 0 pwl(0 0 1u {vdd})
rsrc src vrect 10
cres vrect res 4.7n
resr res 0 0.1

* vcore is tied to vreg as at the top
xsupply vrect 0 vreg vreg v0p4 v0p2 pg vbn bias_ok supply

* corner load from 12 us, then a 50 ns burst at 30 us sized by the search below
.param burst=2m
vmeter vreg load 0
iload load 0 pwl(0 0 12u 0 13u {iload} 34u {iload} 34.001u 0 35u 0 35.001u {iload})
iburst load 0 pwl(0 0 30u 0 30.002u {burst} 30.048u {burst} 30.05u 0)

* From 34 to 35 us the corner load is drawn as a clocked logic load draws it, in 5 ns
* bursts on ten clock edges with the same mean, 100 pC an edge at 1 mA.
iclock load 0 pulse(0 {20*iload} 34u 1n 1n 4n 100n 10)

* long fall at 40 us: a bench NMOS pulls vreg through 2 ohm for 5 us
vfault fgate 0 pwl(0 0 40u 0 40.005u 3.3 45u 3.3 45.005u 0)
rfgate fgate fg 50
rfault load fd 2
xfault fd fg 0 0 sg13_hv_nmos w=2000u l=0.6u ng=100 m=1

.control
set num_threads=1
save v(vreg) v(pg) v(xsupply.pg_hv) v(vrect)

* size the burst for a 0.95 V low point, from 28 us to the end of the burst
let target = 0.95
let amp = 2m
let dip_min = -1
let v_before = -1
repeat 3
  alterparam burst = $&amp
  reset
  tran 1n 30.5u 28u
  meas tran v_before avg v(vreg) from=29u to=30u
  meas tran dip_min min v(vreg) from=30u to=30.5u
  if (dip_min gt 0) & (v_before gt dip_min)
    let amp = amp*(v_before - target)/(v_before - dip_min)
  end
  destroy all
end
let burst_ma = amp*1e3
echo "burst_ma = $&burst_ma"

* measured run
alterparam burst = $&amp
reset
tran 1n 48u

let dip_min = -1
let pg_min = -1
let pg_margin = -10
let v_before = -1
let v_peak = -1
meas tran v_before avg v(vreg) from=29u to=30u
meas tran dip_min min v(vreg) from=30u to=31u
meas tran pg_min min v(pg) from=30u to=33u
let pghalf = v(pg) - 0.5*v(vreg)
meas tran pg_margin min pghalf from=30u to=33u
meas tran v_peak max v(vreg) from=30.05u to=33u

if dip_min gt 0
  echo "dip_min_v = $&dip_min"
end
if pg_min gt -1
  echo "pg_min_v = $&pg_min"
end
if pg_margin gt -10
  let held = pg_margin gt 0
  echo "pg_held = $&held"
end

* clocked load
let train_min = -1
let train_margin = -10
meas tran train_min min v(vreg) from=34u to=36u
meas tran train_margin min pghalf from=34u to=38u
if train_min gt 0
  echo "train_min_v = $&train_min"
end
if train_margin gt -10
  let held_train = train_margin gt 0
  echo "pg_held_train = $&held_train"
end

* overshoot after the single burst
if (v_peak gt 0) & (v_before gt 0)
  let overshoot = (v_peak - v_before)*1e3
  echo "overshoot_mv = $&overshoot"
end

* long fall: time from vreg passing 1.0 V to pg in the rail domain passing half the rail
let t_low = -1
let t_fall = -1
let hvhalf = v(xsupply.pg_hv) - 0.5*v(vrect)
meas tran t_low when v(vreg)=1.0 fall=1 from=39u
meas tran t_fall when hvhalf=0 fall=1 from=39u
if (t_low gt 0) & (t_fall gt 0)
  let fall_ns = (t_fall - t_low)*1e9
  echo "pg_fall_ns = $&fall_ns"
end
.endc

.end
