* power: idle supply power, reference current included
.include ../spice/channel.spice
.include fixture.spice

xdut in strobe vinj hg trim0 trim1 trim2 trim3 ibias out vdd 0 channel
vstrobe strobe_level 0 dc 0

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 10n 20u 0 50n
let supply_w = -i(vsupply) * v(vdd)
meas tran supply_avg avg supply_w from=5u to=20u
let power_uw = supply_avg * 1e6
echo "power_uw = $&power_uw"
.endc
.end
