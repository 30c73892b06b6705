* powerup: supply ramp from 0 to vdd in 10 us, then the wait until the channel is usable
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

.param supply_start=0 ramp=10u
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* The settled levels come from the record's flat end, since a failed operating point would pass
* silently as a transient one. The record runs well past the limit so that a slow refill shows up
* there. The ramp breakpoint keeps the step short through the ramp, and 50 us is the largest step
* after it.
save v(out) v(xdut.csa_out)
tran 1u 200m 0 50u
wrdata powerup.txt v(out) v(xdut.csa_out)
.endc
.end
