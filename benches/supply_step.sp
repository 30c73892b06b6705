* supply step: out after steps of the channel's supply, with exact pulses before and after
.include ../spice/channel.spice
.include fixture.spice

* The step sits in series with the channel's own supply pin. The fixture's reference current follows
* its supply (for the power-up ramp), and we keep it and the pin drivers flat so only the channel moves.
xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd_chip 0 channel

* step and exact probe pulse, at 10 nA of leakage unless --at leak sets another
.param leak=10n
.param step=10m step_at=20u edge=10n back_at=1 step_back={step} probe_at=560u probe_charge=10f
vstep vdd_chip vdd pwl(0 0 {step_at} 0 {step_at + edge} {step} {back_at} {step} {back_at + edge} {step_back})
iprobe 0 in pulse(0 {probe_charge / 1n} {probe_at} 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out) v(vdd_chip)

* reference pulse, then 0.5 mV up and back, small enough that out stays linear at 20 pF
alterparam probe_at=5u
alterparam step=0.5m
alterparam step_at=30u
alterparam back_at=70u
alterparam step_back=0
reset
tran 5n 110u 0 10n
wrdata supply_small.txt v(out) v(xdut.csa_out) v(vdd_chip)

* 10 mV rising and falling step, each from the settled operating point
alterparam probe_at=560u
alterparam step_at=20u
alterparam back_at=1
alterparam step=10m
alterparam step_back=10m
reset
tran 10n 580u 0 20n
wrdata supply_rise.txt v(out) v(xdut.csa_out) v(vdd_chip)
alterparam step=-10m
alterparam step_back=-10m
reset
tran 10n 580u 0 20n
wrdata supply_fall.txt v(out) v(xdut.csa_out) v(vdd_chip)

* 5 ms of each step without the probe, for the CSA's return after an overload at 20 pF
alterparam probe_at=1
alterparam step=10m
alterparam step_back=10m
reset
tran 100n 5m 0 500n
wrdata supply_long_rise.txt v(out) v(xdut.csa_out)
alterparam step=-10m
alterparam step_back=-10m
reset
tran 100n 5m 0 500n
wrdata supply_long_fall.txt v(out) v(xdut.csa_out)
.endc
.end
