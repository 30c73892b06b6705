* leakage: output baseline and CSA level with 0 and 10 nA of detector leakage
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* full-scale charge through the injection; the decay runs use 4 fC
.param full_scale={hg > 0.5 ? 40f : 208f} charge={full_scale}
.param vinj_level={charge / 150f}
vstrobe strobe_level 0 pwl(0 0 1u 0 1.002u 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)

* full-scale pulse from a settled operating point
alterparam leak=0
reset
tran 2n 5u 0 5n
wrdata leakage_0n.txt v(out) v(xdut.csa_out)
alterparam leak=10n
reset
tran 2n 5u 0 5n
wrdata leakage_10n.txt v(out) v(xdut.csa_out)

* CSA decay after a 4 fC pulse
alterparam charge=4f
alterparam leak=0
reset
tran 50n 2m 0 1u
wrdata decay_0n.txt v(xdut.csa_out)
alterparam leak=10n
reset
tran 50n 2m 0 1u
wrdata decay_10n.txt v(xdut.csa_out)
.endc
.end
