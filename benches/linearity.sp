* linearity: six exact detector charges per gain, one charge per transient
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel

* 4 to 40 fC at high gain, 4 to 208 fC at low gain, as 1 ns current pulses in the detector
.param qmax={hg > 0.5 ? 40f : 208f} step=0
.param charge={4f + (qmax - 4f) * step / 5}
iq 0 in pulse(0 {charge / 1n} 1u 0.1n 0.1n 0.9n 1)
vcharge charge_tag 0 dc {charge}
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out) v(charge_tag)
* a name ending in $index.txt would read as the variable index.txt
set ext = .txt
foreach index 0 1 2 3 4 5
  alterparam step = $index
  reset
  tran 2n 5u 0 5n
  wrdata linearity_$index$ext v(out) v(charge_tag)
end
.endc
.end
