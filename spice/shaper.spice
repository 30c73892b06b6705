* retuned-shaper shaper: CR-RC stage with a four-bit peaking-time trim
.subckt shaper in out fb trim0 trim1 trim2 trim3 ishaper vref vdd vss

* Every resistor length follows tau_scale. The main legs are about 12.8 units, so code 15 has
* 2.17 times the RC of code 0. With the fixed delay of the CSA and the amplifier (about 0.19 us)
* the peaking time at tt runs from 0.75 us at code 0 to 1.40 us at code 15, and code 6 is near
* 1.0 us. That covers RC spreads of 0.71 to 1.34, which the slow end needs for high passives
* with fast transistors at 85 C and the fast end for low passives with slow transistors at -20 C.
* Rf and Cf_sh are 5% above and below the plain G of 5.4, so the high-gain full-scale peak
* clears the charge lost to the CSA's finite gain into Rin.
.param tau_scale=1.024
.param in_unit={28.14*tau_scale} in_main={90.85*tau_scale}
.param fb_unit={162.6*tau_scale} fb_main={514.4*tau_scale}

* bias diode, five 1 uA units
xdiode0 ishaper ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps ishaper well above the sink compliance
xdiode1 ishaper ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 ishaper ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 ishaper ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 ishaper ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 10 uA
xtail0 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copies of the diode for an exact ratio
xtail1 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 tail ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink bias
xbias_n vbn ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_n_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit

* nmos cascode bias
* The replica stands on a long device in triode, so vcn tracks the sink saturation voltage.
xbias_cn vcn ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_cn_replica vcn vcn vcn_source vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ cascode current density
xbias_cn_triode vcn_source vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets the folding nodes near 0.23 V

* pmos cascode bias
xbias_cp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_cp_replica vcp vcp vcp_source vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cascode current density
xbias_cp_triode vcp_source vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.28 V across the mirror

* input pair
xpair_a fold_a vref tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for gm, short L for a light summing node
xpair_b fold_b sum tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks, 8 uA each
xsink_a0 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L keeps the sink noise down within 0.23 V
xsink_a1 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a2 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a3 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a4 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a5 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a6 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_a7 fold_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b0 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b1 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b2 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b3 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b4 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b5 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b6 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_b7 fold_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascodes
xcascode_na mirror vcn fold_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low saturation voltage at the 0.42 V baseline
xcascode_nb out vcn fold_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror load
* The mirror devices are standard Vt because their larger Vgs leaves room for the cascode at ff_hot.
xmirror_a mirror_top mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long L for flicker
xmirror_b out_top mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcascode_pa mirror vcp mirror_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_pb out vcp out_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bypass gate level
* The trim inverters drive the bypass gates to bypass_high, not vdd. Ten times full scale into in
* takes the Rin string as far as 0.17 V below vss at the fast corners, and a gate at 1.9 V would
* then exceed the 1.95 V rating. Two NMOS diodes near their zero-TC current hold bypass_high at
* 1.72 to 1.75 V on a 1.9 V supply. On 1.7 V the source leaves saturation and the level sits 40 to
* 60 mV under vdd.
xbypass_source bypass_high ishaper vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one more unit of the bias diode, at most 1 uA
xbypass_limit_a bypass_high bypass_high bypass_mid vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=10 puts 1 uA near the zero-TC point, 1.71 V at tt
xbypass_limit_b bypass_mid bypass_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same size, the pair sets the level

* trim inverters
xinv_p0 bypass0 trim0 bypass_high vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xinv_n0 bypass0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p1 bypass1 trim1 bypass_high vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n1 bypass1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p2 bypass2 trim2 bypass_high vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n2 bypass2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p3 bypass3 trim3 bypass_high vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n3 bypass3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input resistor, segments from the summing node out
xrin0a sum in1 vss sky130_fd_pr__res_high_po w=0.35 l={in_unit} $ narrowest poly, least capacitance per ohm
xbypass_in0 sum bypass0 in1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 390 ohm with the gate at bypass_high, 0.3 % of the code-0 resistance for all four
xrin1a in1 in2a vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin1b in2a in2 vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xbypass_in1 in1 bypass1 in2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrin2a in2 in3a vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin2b in3a in3b vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin2c in3b in3c vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin2d in3c in3 vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xbypass_in2 in2 bypass2 in3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrin3a in3 in4a vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3b in4a in4b vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3c in4b in4c vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3d in4c in4d vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3e in4d in4e vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3f in4e in4f vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3g in4f in4g vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xrin3h in4g in4 vss sky130_fd_pr__res_high_po w=0.35 l={in_unit}
xbypass_in3 in3 bypass3 in4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xrinma in4 inma vss sky130_fd_pr__res_high_po w=0.35 l={in_main} $ main part, about 12.8 units in four legs
xrinmb inma inmb vss sky130_fd_pr__res_high_po w=0.35 l={in_main}
xrinmc inmb inmc vss sky130_fd_pr__res_high_po w=0.35 l={in_main}
xrinmd inmc coupled vss sky130_fd_pr__res_high_po w=0.35 l={in_main}
xcin coupled in sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.50 pF, bottom plate on the driven side

* feedback
xrfb0a sum fb1 vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit} $ narrowest poly, least capacitance per ohm
xbypass_fb0 sum bypass0 fb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a fifth of the input switch, so Ron scales with Rf
xrfb1a fb1 fb2a vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb1b fb2a fb2 vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xbypass_fb1 fb1 bypass1 fb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrfb2a fb2 fb3a vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb2b fb3a fb3b vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb2c fb3b fb3c vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb2d fb3c fb3 vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xbypass_fb2 fb2 bypass2 fb3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrfb3a fb3 fb4a vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3b fb4a fb4b vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3c fb4b fb4c vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3d fb4c fb4d vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3e fb4d fb4e vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3f fb4e fb4f vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3g fb4f fb4g vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xrfb3h fb4g fb4 vss sky130_fd_pr__res_high_po w=0.35 l={fb_unit}
xbypass_fb3 fb3 bypass3 fb4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

xrfbma fb4 fbma vss sky130_fd_pr__res_high_po w=0.35 l={fb_main} $ main part, about 12.8 units in four legs
xrfbmb fbma fbmb vss sky130_fd_pr__res_high_po w=0.35 l={fb_main}
xrfbmc fbmb fbmc vss sky130_fd_pr__res_high_po w=0.35 l={fb_main}
xrfbmd fbmc fb vss sky130_fd_pr__res_high_po w=0.35 l={fb_main}
* Cf is 0.30 pF rather than 0.28 pF because the poly capacitance along Rf shortens its time
* constant by about Cp/6.
xcf sum fb sky130_fd_pr__cap_mim_m3_1 w=11.83 l=11.83 $ bottom plate on the driven side

* wire loads (estimates)
cwire_sum sum vss 30f
cwire_out out vss 20f
.ends shaper
