* burst: ten full-scale hits close together, then one full-scale check pulse a delay after the last
.include ../spice/channel.spice
.include ../benches/fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* exact charge, 40 fC at high gain and 208 fC at low gain
* The reference run repeats the check alone at 1 us.
.param spacing=100u hits=10 first_hit=50u delay=1m burst=1
.param full_scale={hg > 0.5 ? 40f : 208f}
.param last_hit={first_hit + (hits - 1) * spacing} check_at={last_hit + delay}
.param stop={check_at + 6u}
iburst 0 in pulse(0 {burst * full_scale / 1n} {first_hit} 0.1n 0.1n 0.9n {spacing} {hits})
icheck 0 in pulse(0 {full_scale / 1n} {check_at} 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

* settings for the post
.csparam stop_time={stop}
.csparam last_time={last_hit}
.csparam check_time={check_at}
.csparam hit_count={hits}
.csparam hit_spacing={spacing}
.csparam check_delay={delay}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 1u $&stop_time 0 5u
wrdata burst.txt v(out) v(xdut.csa_out)
echo stop = $&stop_time > burst_plan.txt
echo last_hit = $&last_time >> burst_plan.txt
echo check = $&check_time >> burst_plan.txt
echo hits = $&hit_count >> burst_plan.txt
echo spacing = $&hit_spacing >> burst_plan.txt
echo delay = $&check_delay >> burst_plan.txt
alterparam burst = 0
alterparam check_at = 1u
reset
tran 2n 5u 0 5n
wrdata reference.txt v(out) v(xdut.csa_out)
.endc
.end
