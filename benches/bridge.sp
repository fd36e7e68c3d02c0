* rect_bridge PMOS switch on-resistance at the driver's low level

* rail on the bench reservoir with the regulator's load
vhold hold 0 {vdd}
rhold hold vrect 10
cres vrect res 4.7n
rres res 0 0.1
iload vrect 0 {iload}

* gate drivers, each switch pulled to vss in its own window through about the
* on-resistance of the comparator's output stage
vgp1 gp1r 0 pwl(0 {vdd} 10n {vdd} 11n 0 40n 0 41n {vdd})
rgp1 gp1r gp1 100
vgp2 gp2r 0 pwl(0 {vdd} 50n {vdd} 51n 0 80n 0 81n {vdd})
rgp2 gp2r gp2 100

* each ac node pushed about 13 mA into the rail while its switch is on, the other held low
vac1 ac1r 0 pwl(0 0 15n 0 17n {vdd + 0.85} 35n {vdd + 0.85} 37n 0)
rac1 ac1r ac1 50
vac2 ac2r 0 pwl(0 0 55n 0 57n {vdd + 0.85} 75n {vdd + 0.85} 77n 0)
rac2 ac2r ac2 50

xbridge ac1 ac2 vrect 0 gp1 gp2 rect_bridge

.control
set num_threads=1
save v(ac1) v(ac2) v(vrect) v(ac1r) v(ac2r)
tran 20p 90n 0 0.1n
let r_on = vector(2)
let k = 0
foreach side 1 2
  let v_ds = -1
  let v_src = -1
  let v_rail = -1
  if $side eq 1
    meas tran v_ds find v(ac1) at=32n
    meas tran v_src find v(ac1r) at=32n
    meas tran v_rail find v(vrect) at=32n
  else
    meas tran v_ds find v(ac2) at=72n
    meas tran v_src find v(ac2r) at=72n
    meas tran v_rail find v(vrect) at=72n
  end
  let current = (v_src - v_ds) / 50
  if (v_ds lt 0) or (current lt 10m)
    echo "bridge: side $side carried no switch current"
    quit 1
  end
  let r_on[k] = (v_ds - v_rail) / current
  let current_ma = current * 1e3
  echo "current_ma_side$side = $&current_ma"
  let k = k + 1
end
let r_on_p_ohm = vecmax(r_on)
echo "r_on_p_ohm = $&r_on_p_ohm"
.endc
.end
