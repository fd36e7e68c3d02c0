* Carrier servo for the whole-circuit benches
* One run from the running state (running.inc) with the rail held at its preset value: the tank
* rings up, then the carrier steps from servo_first to 1.2 times that. The amplitude that leaves
* no mean current in the preset source holds the rail by itself (amp_v). The deck sets
* servo_first and .csparam preset_value, and its later runs start from the state it chooses.
.control
alterparam preset = $&preset_value
alterparam hold = 1
alterparam running = 1
alterparam servo_step = 3u
alterparam servo_ratio = 1.2
let amp_now = servo_first
alterparam amp = $&amp_now
reset
tran 1n 4.6u 0 0.2n
meas tran servo_low avg i(vpreset) from=2.2u to=3u
meas tran servo_high avg i(vpreset) from=3.8u to=4.6u
let amp_v = servo_first * (1 + 0.2 * servo_low / (servo_low - servo_high))
echo "servo: $&servo_low A at $&servo_first V, $&servo_high A at 1.2 times"
echo "amp_v = $&amp_v"
alterparam preset = 0
alterparam hold = 1n
alterparam servo_step = 1
alterparam servo_ratio = 1
alterparam amp = $&amp_v
reset
.endc
