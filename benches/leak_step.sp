* leak_step: the detector leakage steps by 10 nA under full-scale pulses, then the time back to normal pulses
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* leakage step of 1 us at step_at, from 0 to leak_step for direction = 1 and back for -1
* This source carries the whole leakage, so leak stays 0. The reference run sets held = 1, which
* starts it at the final leakage without a step.
.param direction=1 leak_step=10n step_at=1m held=0
.param leak_to={direction > 0 ? leak_step : 0}
.param leak_from={held > 0.5 ? leak_to : leak_step - leak_to}
istep 0 in pwl(0 {leak_from} {step_at} {leak_from} {step_at + 1u} {leak_to})

* full-scale exact charge every 5 ms, the first before the step
.param full_scale={hg > 0.5 ? 40f : 208f} first_pulse=0.5m spacing=5m
.param stop={step_at + 148m}
iq 0 in pulse(0 {full_scale / 1n} {first_pulse} 0.1n 0.1n 0.9n {spacing})
vstrobe strobe_level 0 dc 0

* settings for the post
.csparam stop_time={stop}
.csparam step_time={step_at}
.csparam pulse_time={first_pulse}
.csparam pulse_spacing={spacing}
.csparam from_level={leak_from}
.csparam to_level={leak_to}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 1u $&stop_time 0 20u
wrdata leak_step.txt v(out) v(xdut.csa_out)
echo stop = $&stop_time > leak_step_plan.txt
echo step = $&step_time >> leak_step_plan.txt
echo first_pulse = $&pulse_time >> leak_step_plan.txt
echo spacing = $&pulse_spacing >> leak_step_plan.txt
echo leak_from = $&from_level >> leak_step_plan.txt
echo leak_to = $&to_level >> leak_step_plan.txt
alterparam held = 1
alterparam first_pulse = 1u
reset
tran 2n 5u 0 5n
wrdata leak_reference.txt v(out) v(xdut.csa_out)
.endc
.end
