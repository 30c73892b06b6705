* power_blocks: idle supply current of each block, each through its own 0 V source
.include ../benches/fixture.spice

* the channel's instance lines, with each block's vdd split off
xinject in strobe vinj vdd_inject 0 inject
xcsa in csa_out csa_out hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd_csa 0 csa
xcsa_bias csa_out hg icsa nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd_csa_bias 0 csa_bias
xbias ibias hg icsa ishaper ktail vref vdd_bias 0 bias
xshaper csa_out out out trim0 trim1 trim2 trim3 ishaper vref vdd_shaper 0 shaper

vsense_inject vdd vdd_inject 0
vsense_csa vdd vdd_csa 0
vsense_csa_bias vdd vdd_csa_bias 0
vsense_bias vdd vdd_bias 0
vsense_shaper vdd vdd_shaper 0
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
save i(vsupply) v(vdd) i(vsense_inject) i(vsense_csa) i(vsense_csa_bias) i(vsense_bias) i(vsense_shaper)
tran 10n 20u 0 50n
let total_w = -i(vsupply) * v(vdd)
meas tran total_avg avg total_w from=5u to=20u
meas tran csa_avg avg i(vsense_csa) from=5u to=20u
meas tran csa_bias_avg avg i(vsense_csa_bias) from=5u to=20u
meas tran bias_avg avg i(vsense_bias) from=5u to=20u
meas tran shaper_avg avg i(vsense_shaper) from=5u to=20u
meas tran inject_avg avg i(vsense_inject) from=5u to=20u
meas tran supply_v avg v(vdd) from=5u to=20u
let csa_ua = csa_avg * 1e6
let csa_bias_ua = csa_bias_avg * 1e6
let bias_ua = bias_avg * 1e6
let shaper_ua = shaper_avg * 1e6
let inject_ua = inject_avg * 1e6
let total_ua = total_avg / supply_v * 1e6
let reference_ua = total_ua - csa_ua - csa_bias_ua - bias_ua - shaper_ua - inject_ua
let power_uw = total_avg * 1e6
echo "csa_ua = $&csa_ua"
echo "csa_bias_ua = $&csa_bias_ua"
echo "bias_ua = $&bias_ua"
echo "shaper_ua = $&shaper_ua"
echo "inject_ua = $&inject_ua"
echo "reference_ua = $&reference_ua"
echo "total_ua = $&total_ua"
echo "power_uw = $&power_uw"
.endc
.end
