* csa_step: CSA output step per fC at Cd = 4 pF and high gain, into the shaper's input
.include ../spice/csa.spice
.include ../spice/csa_bias.spice
.include ../spice/bias.spice
.include ../spice/shaper.spice

* the core with its own bias and the shaper as its load, at the default code (6)
xcsa in csa_out csa_out hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd 0 csa
xcsa_bias csa_out hg icsa nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd 0 csa_bias
xbias ibias hg icsa ishaper ktail vref vdd 0 bias
xshaper csa_out out out trim0 trim1 trim2 trim3 ishaper vref vdd 0 shaper
cload out 0 1p

* supply, reference current and pins through 1 kOhm
vsupply vdd 0 {vdd}
iref vdd ibias dc 10u
rhg vdd hg 1k
rtrim0 0 trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 0 trim3 1k

* detector with 1 nA of leakage and a 20 fC test charge through an exact 100 fF
cdet in 0 4p
ileak 0 in dc 1n
vstep step_drive 0 pwl(0 0 1u 0 1.002u 0.2)
rstep step_drive step 1k
cstep step in 100f

* Without leakage the hold loop has a second, railed state (mirror off, out
* high), which the operating point can land in. The leakage rules it out.

.control
set num_threads=1
save v(csa_out)
tran 2n 3u 0 5n
meas tran before avg v(csa_out) from=0.8u to=1u
meas tran lowest min v(csa_out) from=1u to=3u
let csa_gain_mv_fc = (before - lowest) / 20 * 1000
echo "csa_gain_mv_fc = $&csa_gain_mv_fc"
.endc
.end
