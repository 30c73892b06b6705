* supply rejection: out per volt of supply against out per input charge, and the channel's output noise
.include ../spice/channel.spice
.include fixture.spice

* the supply source is in series with the channel's own supply pin, as in the step bench
xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd_chip 0 channel

* AC on the supply or into the input, and an exact 10 fC pulse for the ENC
.param supply_ac=1 input_ac=0 probe_charge=10f
vripple vdd_chip vdd dc 0 ac {supply_ac}
iprobe 0 in dc 0 ac {input_ac} pulse(0 {probe_charge / 1n} 1u 0.1n 0.1n 0.9n 1)
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* out per volt of supply
ac dec 20 10 1g
let supply_re = real(v(out))
let supply_im = imag(v(out))
wrdata supply_gain.txt supply_re supply_im

* out per ampere into the input
alterparam supply_ac=0
alterparam input_ac=1
reset
ac dec 20 10 1g
let input_re = real(v(out))
let input_im = imag(v(out))
wrdata input_gain.txt input_re input_im

* own output noise, 10 Hz to 1 GHz as in the ENC row
* the integrated plot is the current one after noise, whatever its number
noise v(out) iprobe dec 20 10 1g
echo $&onoise_total > output_noise.txt

* peak of an exact pulse for the ENC
save v(out)
tran 2n 5u 0 5n
wrdata probe_pulse.txt v(out)
.endc
.end
