* pulse: full-scale charge through the on-chip injection, default code
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* 40 fC at high gain, 208 fC at low gain, with the nominal 150 fF injection capacitor
.param vinj_level={hg > 0.5 ? 40f/150f : 208f/150f}
vstrobe strobe_level 0 pwl(0 0 1u 0 1.002u 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 2n 5u 0 5n
wrdata pulse.txt v(out) v(xdut.csa_out)
.endc
.end
