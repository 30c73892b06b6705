* powerup: supply ramp from 0 to vdd in 10 us, then the wait until the channel is usable
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

.param start_share=0 supply_start={vdd * start_share} ramp=10u
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled levels with the supply up from the start
alterparam start_share=1
reset
op
let out_final = v(out)
let csa_final = v(xdut.csa_out)
echo $&out_final $&csa_final > powerup_final.txt

* the ramp breakpoint keeps the step short through the ramp, and 20 us is the largest step after it
alterparam start_share=0
reset
save v(out) v(xdut.csa_out)
tran 1u 150m 0 20u
wrdata powerup.txt v(out) v(xdut.csa_out)
.endc
.end
