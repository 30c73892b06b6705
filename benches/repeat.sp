* repeat: two full-scale detector pulses 1 ms apart from a settled state
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* exact charge, 40 fC at high gain and 208 fC at low gain, at 1 us and 1.001 ms
.param full_scale={hg > 0.5 ? 40f : 208f}
iq 0 in pulse(0 {full_scale / 1n} 1u 0.1n 0.1n 0.9n 1m)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(xdut.csa_out)
tran 10n 1.006m 0 500n
wrdata repeat.txt v(out) v(xdut.csa_out)
.endc
.end
