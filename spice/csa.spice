* charge-sensitive amplifier with held leakage feedback
.subckt csa in out fb hg icsa ktail vdd vss

* bias from icsa
xbias_diode icsa icsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA reference, long L for matching
xnbias_leg nbias icsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sink bias
xsink_leg sink_bias icsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink_replica sink_bias sink_bias sink_replica_foot vss sky130_fd_pr__nfet_01v8 w=11.54 l=4 ad=3.347 as=3.347 pd=23.66 ps=23.66 $ sink scaled by 1/26
xsink_replica_degen sink_replica_foot vss vss sky130_fd_pr__res_high_po w=2.85 l=227 $ 26 x the sink degeneration
xsink_filter sink_bias sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=4000 $ 4 MOhm
xsink_bypass0 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF each
xsink_bypass1 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsink_bypass2 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xsink_bypass3 sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* The sink mirrors its bias 26:1, so the diode noise would reach the fold node 26 times over.
* The RC above puts its corner near 2 kHz, well below the shaping band.

* output load bias
xload_replica_sink load_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_replica load_bias load_bias load_replica_head vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ load scaled by 1/6
xload_replica_degen vdd load_replica_head vss sky130_fd_pr__res_high_po w=2.85 l=104 $ 6 x the load degeneration
xload_filter load_bias load_gate vss sky130_fd_pr__res_high_po w=0.35 l=4000
xload_bypass0 vdd load_gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xload_bypass1 vdd load_gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cascode biases
xncasc_leg ncasc_bias icsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncasc_replica ncasc_bias ncasc_bias ncasc_foot vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode scaled by 1/6
xncasc_level ncasc_foot vss vss sky130_fd_pr__res_high_po w=1.41 l=260 $ sets the fold node near 0.3 V
xncasc_filter ncasc_bias ncasc_gate vss sky130_fd_pr__res_high_po w=0.35 l=2000
xncasc_bypass0 ncasc_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xncasc_bypass1 ncasc_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpcasc_level vdd pcasc_head vss sky130_fd_pr__res_high_po w=1.41 l=156 $ sets the load drain 0.18 V below vdd
xpcasc_replica pcasc_bias pcasc_bias pcasc_head pcasc_head sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode scaled by 1/6
xpcasc_sink pcasc_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpcasc_filter pcasc_bias pcasc_gate vss sky130_fd_pr__res_high_po w=0.35 l=2000
xpcasc_bypass vdd pcasc_gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* input device and folded cascode
xinput fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=60 ad=87 as=89.9 pd=17.4 ps=37.98 $ weak inversion at 100 uA, L=1 for flicker and headroom to ktail
xsink fold sink_gate sink_foot vss sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28 $ 130 uA, large area for flicker
xsink_degen sink_foot vss vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ 1 kOhm, lowers the sink noise
xncasc out ncasc_gate fold vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xload_degen vdd load_head vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kOhm
xload load_drain load_gate load_head vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54 $ 30 uA, wide for headroom at ff_hot
xpcasc out pcasc_gate load_drain load_drain sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=27.84 as=31.32 pd=4.64 ps=29.22 $ wide for headroom

* feedback references
* The pair gates sit one pfet_01v8 Vgs below ktail, and ktail must stay just above in. Both shifters
* below are the same device, so vrefk tracks in and the pair, and out settles close to in.
xin_replica in_copy in_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input device at 1/100
xin_replica_sink in_copy nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xvrefk_shift vrefk vrefk_foot in_copy in_copy sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=21.74 ps=41.74 $ 0.2 uA
xvrefk_lift vrefk vrefk_mid vss sky130_fd_pr__res_high_po w=0.35 l=1450 $ lifts vrefk to keep ktail 0.1 V above in
xvrefk_lift_lg vrefk_mid vrefk_foot vss sky130_fd_pr__res_high_po w=0.35 l=300
xvrefk_lift_switch vrefk_mid lg vrefk_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvrefk_sink vrefk_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_shift out_shifted out_foot out out sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=21.74 ps=41.74 $ matches vrefk_shift
xout_lift out_shifted out_mid vss sky130_fd_pr__res_high_po w=0.35 l=1450
xout_lift_lg out_mid out_foot vss sky130_fd_pr__res_high_po w=0.35 l=300
xout_lift_switch out_mid lg out_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_shift_sink out_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* At low gain the tail is five times larger. Shorting part of both lifts keeps ktail below vdd - 0.25 V.

* headroom trim
* Where the input device's Vgs is small (fast and hot), in sits only 0.3 V below vdd and out follows
* it into the PMOS cascode's headroom. The sense device compares in_copy with the cascode gate and
* there draws about 60 nA from the out lift, which sets out about 70 mV lower. At the other corners
* it draws 10 nA or less and out moves 15 mV or less. Its current carries no signal, so the hold loop
* gain is unchanged.
xheadroom_sense headroom_gate pcasc_gate in_copy in_copy sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheadroom_diode headroom_gate headroom_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheadroom_sink out_mid headroom_gate vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98

* feedback pair
xpair_in in vrefk ktail ktail sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice pair_out, sources into in
xpair_out hold out_shifted ktail ktail sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_sub sub_gate vrefk ktail ktail sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsub_diode sub_gate sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, keeps its pole above the hold loop
xsub_mirror hold sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The hold node is fed with the difference of pair_out and pair_sub, so a long hole pulse drives it
* with at most +I_K and an out excursion upward pulls it back with about I_K/3. This bounds the
* charge that a recovery leaves on the hold capacitor, and it keeps the zero-leakage sink at I_K/3.

* held mirror
xhold_diode hold hold hold_ground vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror in hold hold_ground vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=100 ad=14.5 as=14.79 pd=29 ps=31.58 $ k = 100, long L for low off current
xhold_zero hold hold_store vss sky130_fd_pr__res_high_po w=0.35 l=860 $ 0.8 MOhm, see below
xhold_zero_bypass hold hold_store sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ keeps the zero resistor noise off in
xhold_store0 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 60 pF in all
xhold_store1 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store2 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store3 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store4 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store5 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store6 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store7 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store8 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store9 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store10 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xhold_store11 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* At 10 nA the zero resistor's proportional path is what returns a small step, so a larger resistor
* shortens the CSA decay. 0.8 MOhm keeps the 1/e decay above 60 us at the slow cold corner, at about
* 30% overshoot. A larger C_K would damp better but slows the bleed after a gain switch too much.
xhold_ground_leg hold_ground icsa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_ground_diode hold_ground hold_ground vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.4 V
* The mirror sources sit about 0.4 V up, so the hold node can go below them and turn the mirror
* fully off at the fast hot corner.

* hold bleed
* A switch to high gain leaves the sink too strong for the smaller tail. While out is 0.13 V over in,
* rail_flag drains hold with 25 nA and adds 0.6 nA to the tail to return the mirror gate charge to in.
xrail_sense rail_flag vrefk_foot out out sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled copy of vrefk_shift, 5 nA at rest
xrail_sink rail_flag nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA threshold
xbleed hold rail_flag bleed_top vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low off current
xbleed_limit0 bleed_top nbias bleed_mid vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit1 bleed_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_switch boost_gate rail_flag boost_foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_sink boost_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_diode boost_gate boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost ktail boost_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt and long L give 1/70 of the diode, 0.5 to 1 nA

* start-up clamp
xclamp in in out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ charges in while out is railed, body at vdd

* gain select
xlg_p lg hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlg_n lg hg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
xcf_low in cf_low_plate sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 fF
xcf_switch_p cf_low_plate hg fb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcf_switch_n cf_low_plate lg fb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf_park cf_low_plate lg in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The open plate is parked on in, which sits within a few tens of mV of out, so closing the switch
* moves out very little. Parking it on any other node would add that node noise through 400 fF.
xout_load out vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.68 pF
xout_load_low out out_load_plate sky130_fd_pr__cap_mim_m3_1 w=39.2 l=39.2 $ 3.1 pF, keeps the crossover near 4 MHz at 4 pF
xout_load_switch out_load_plate lg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout_load_park out_load_plate lg out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
cwire_in in vss 50f
cwire_out out vss 20f
.ends csa
