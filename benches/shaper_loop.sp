* shaper_loop: shaper amplifier loop gain by Tian's method, broken between its output and the Rf || Cf_sh network
.include fixture.spice

* the channel's blocks, wired as in the channel except for the probe
xinject in strobe vinj vdd 0 inject
xcsa in csa_out csa_out hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd 0 csa
xcsa_bias csa_out hg icsa nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd 0 csa_bias
xbias ibias hg icsa ishaper ktail vref vdd 0 bias
xshaper csa_out out shaper_fb trim0 trim1 trim2 trim3 ishaper vref vdd 0 shaper
vstrobe strobe_level 0 dc 0

* probe: out drives, shaper_fb is the feedback side
vprobe shaper_fb out dc 0 ac 0
iprobe 0 shaper_fb dc 0 ac 0

.control
set num_threads=1
save v(shaper_fb) i(vprobe)
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1k 1g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 1g

* T = -1 / (1 - 1 / (2 (ix1 vx2 - vx1 ix2) + vx1 + ix2))
let vx1 = ac1.v(shaper_fb)
let ix1 = ac1.i(vprobe)
let vx2 = ac2.v(shaper_fb)
let ix2 = ac2.i(vprobe)
let loop_gain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi
meas ac unity_hz when gain_db=0 fall=last
meas ac unity_phase find phase_deg at=unity_hz
let margin = unity_phase + 180
let pm_deg = margin - 360 * floor((margin + 180) / 360)
echo "pm_deg = $&pm_deg"
.endc
.end
