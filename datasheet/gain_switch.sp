* gain switch: hg falls at zero leakage; the CSA output's return to its low-gain level, and pulses 1 ms later
.include ../spice/channel.spice
.include ../benches/fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* hg falls from high gain at 10 us. The held runs keep low gain from the operating point, which is
* already the settled state, so their pulses come at 20 us.
.param hg=0 leak=0 hg_at=10u toggled=1 hg_from={toggled > 0.5 ? 1 - hg : hg}
.param charge=0 pulse_at=1.01m settle_stop=40m
.csparam settle_time={settle_stop}
.csparam switch_time={hg_at}
.csparam pulse_time={pulse_at}
.csparam stop_at={pulse_at + 5u}
iq 0 in pulse(0 {charge / 1n} {pulse_at} 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)

* the switch alone, long enough for the slow loop
tran 1u $&settle_time 0 10u
wrdata settle.txt v(out) v(xdut.csa_out)
echo switch = $&switch_time > gain_switch_plan.txt
echo pulse = $&pulse_time >> gain_switch_plan.txt

* 100 fC and 20 fC, 1 ms after the switch and with hg held
alterparam charge = 100f
reset
tran 10n $&stop_at 0 500n
wrdata switch_100f.txt v(out) v(xdut.csa_out)
alterparam charge = 20f
reset
tran 10n $&stop_at 0 500n
wrdata switch_20f.txt v(out) v(xdut.csa_out)
alterparam toggled = 0
alterparam pulse_at = 20u
alterparam charge = 100f
reset
tran 10n $&stop_at 0 500n
wrdata held_100f.txt v(out) v(xdut.csa_out)
alterparam charge = 20f
reset
tran 10n $&stop_at 0 500n
wrdata held_20f.txt v(out) v(xdut.csa_out)
.endc
.end
