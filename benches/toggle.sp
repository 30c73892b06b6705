* toggle: a pulse 1 ms after hg changes, against the same pulse with hg held
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* hg switches at 10 us from the other gain; 20 fC exact charge 1 ms later
* With hg held, the operating point is already the settled state, so that pulse comes at 20 us.
.param hg_at=10u toggled=1 hg_from={toggled > 0.5 ? 1 - hg : hg} pulse_at=1.01m
.csparam stop_at={pulse_at + 5u}
iq 0 in pulse(0 {20f / 1n} {pulse_at} 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 10n $&stop_at 0 500n
wrdata toggle.txt v(out) v(xdut.csa_out)
alterparam toggled = 0
alterparam pulse_at = 20u
reset
tran 10n $&stop_at 0 500n
wrdata held.txt v(out) v(xdut.csa_out)
.endc
.end
