* retuned-shaper channel: wiring only, the blocks come from their own files
.subckt channel in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd vss
xinject in strobe vinj vdd vss inject
xcsa in csa_out csa_out hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd vss csa
xcsa_bias csa_out hg icsa nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd vss csa_bias
xbias ibias hg icsa ishaper ktail vref vdd vss bias
xshaper csa_out out out trim0 trim1 trim2 trim3 ishaper vref vdd vss shaper
.ends channel
