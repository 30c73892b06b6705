* detector model, output load, supply, reference and pin drivers around the channel
.param hg=1 code=6 cd=4p leak=0 vinj_level=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* detector: capacitance and DC leakage into the input
cdet in 0 {cd}
ileak 0 in dc {leak}
cload out 0 1p

* supply: flat unless a bench sets supply_start, supply_end and ramp
.param supply_start={vdd} supply_end={vdd} ramp=1n
vsupply vdd 0 pwl(0 {supply_start} {ramp} {supply_end})

* reference current and injection level from the bench
biref vdd ibias i = 10u * min(max(v(vdd) / {vdd}, 0), 1)
vinj vinj 0 dc {vinj_level}

* digital pins follow the supply through 1 kOhm; hg can start from hg_from and switch at hg_at
.param hg_from={hg} hg_at=1
vhg hg_level 0 pwl(0 {hg_from} {hg_at} {hg_from} {hg_at + 2n} {hg})
bhg hg_drive 0 v = v(vdd) * v(hg_level)
rhg hg_drive hg 1k
et0 t0_drive 0 vdd 0 {bit0}
rt0 t0_drive trim0 1k
et1 t1_drive 0 vdd 0 {bit1}
rt1 t1_drive trim1 1k
et2 t2_drive 0 vdd 0 {bit2}
rt2 t2_drive trim2 1k
et3 t3_drive 0 vdd 0 {bit3}
rt3 t3_drive trim3 1k

* strobe: strobe_level is a 0..1 PWL set by each bench, scaled to the supply
bstrobe strobe_drive 0 v = v(vdd) * v(strobe_level)
rstrobe strobe_drive strobe 1k
