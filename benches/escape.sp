* escape: from a railed start (hold node empty, CSA output at the top rail) back to the working point
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* held while the operating point is solved, released at t = 0
.ic v(xdut.xcsa.hold)=0 v(xdut.csa_out)={vdd}

* a full-scale exact charge once the record has settled
.param full_scale={hg > 0.5 ? 40f : 208f}
iq 0 in pulse(0 {full_scale / 1n} 200m 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 1u 200.005m 0 50u
wrdata escape.txt v(out) v(xdut.csa_out)
.endc
.end
