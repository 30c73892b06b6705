* overload: ten times full scale of either sign, then the time back to the idle levels
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* exact charge at 50 us, ten times full scale (400 fC at high gain, 2.08 pC at low gain) unless
* times says otherwise; sign = -1 draws it out of in
* A full-scale check pulse follows at check_at; the reference run repeats it alone at 1 us.
.param sign=1 times=10 full_scale={hg > 0.5 ? 40f : 208f} overload={times * full_scale} check_at=12m
.csparam check_stop={check_at + 6u}
.csparam check_time={check_at}
.csparam overload_sign={sign}
iq 0 in pulse(0 {sign * overload / 1n} 50u 0.1n 0.1n 0.9n 1)
icheck 0 in pulse(0 {full_scale / 1n} {check_at} 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 10n $&check_stop 0 5u
wrdata overload.txt v(out) v(xdut.csa_out)
echo $&check_time > overload_check.txt
echo $&overload_sign > overload_sign.txt
alterparam sign = 0
alterparam check_at = 1u
reset
tran 2n 5u 0 5n
wrdata reference.txt v(out) v(xdut.csa_out)
.endc
.end
