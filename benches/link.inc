* Inductive link, reservoir, clock and rail preset shared by the whole-circuit benches
* params: amp (carrier peak), dip_start, dip_length, dip_depth, clock_delay,
* servo_step, servo_ratio, preset, hold

* carrier envelope: 1 outside the dip, dip_depth inside it, 100 ns edges
venv envelope 0 pwl(0 1 {dip_start} 1 {dip_start + 100n} {dip_depth}
+ {dip_start + dip_length} {dip_depth} {dip_start + dip_length + 100n} 1)
renv envelope 0 1meg

* amplitude step of the servo's run
vservo servostep 0 pwl(0 1 {servo_step} 1 {servo_step + 100n} {servo_ratio})
rservo servostep 0 1meg

* 10 MHz carrier behind 5 ohm, coil of 1 uH with 3.14 ohm (Q 20), bench tuning capacitor
bcar src ac2 v = {amp} * v(envelope) * v(servostep) * sin(6.283185307e7 * time)
rsource src coil1 5
lcoil coil1 coil2 1u
rcoil coil2 ac1tank 3.14
ctune ac1tank ac2 250p
vtank ac1tank ac1 0

* reservoir, 4.7 nF with 0.1 ohm ESR
creservoir vrect nres 4.7n
resr nres 0 0.1

* rail preset: held at {preset} through 1 ohm until {hold}
vpreset presetsrc 0 {preset}
spreset presetsrc vrect presetgate 0 presetswitch
vpresetgate presetgate 0 pwl(0 1 {hold} 1 {hold + 1n} 0)
.model presetswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* clock, 1.2 V with 0.5 ns edges through 50 ohm, locked to the carrier
* The clock is a trapezoid of time rather than a pulse source, because the breakpoint that a
* pulse edge forces stopped the start from zero at the first edge after the bandgap's start-up
* began (design notes).
bclock clocksrc 0 v = time < {clock_delay} ? 0 : 1.2 * max(0, min(1,
+ min((time - {clock_delay} - 100n * floor((time - {clock_delay}) / 100n)) / 0.5n,
+ (50.5n - (time - {clock_delay} - 100n * floor((time - {clock_delay}) / 100n))) / 0.5n)))
rclock clocksrc clk 50
