* charge-sensitive amplifier core with held leakage feedback
.subckt csa in out fb hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground vdd vss

* input device and folded cascode
xinput fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=60 ad=87 as=89.9 pd=17.4 ps=37.98 $ weak inversion at 100 uA, L=1 for flicker and headroom to ktail
xsink fold sink_gate sink_foot vss sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=43.5 as=46.4 pd=8.7 ps=29.28 $ 130 uA, large area for flicker
xsink_degen sink_foot vss vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ 1 kOhm, lowers the sink noise
xncasc out ncasc_gate fold vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xload_degen vdd load_head vss sky130_fd_pr__res_high_po w=2.85 l=16.3 $ 2 kOhm
xload load_drain load_gate load_head vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54 $ 30 uA, wide for headroom at ff_hot
xpcasc out pcasc_gate load_drain load_drain sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=27.84 as=31.32 pd=4.64 ps=29.22 $ wide for headroom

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
xhold_store0 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 60 pF in all, as 30 x 30 um units
xhold_store1 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store2 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store3 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store4 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store5 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store6 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store7 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store8 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store9 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store10 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store11 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store12 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store13 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store14 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store15 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store16 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store17 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store18 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store19 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store20 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store21 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store22 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store23 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store24 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store25 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store26 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store27 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store28 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store29 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store30 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store31 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store32 hold_store hold_ground sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* At 10 nA the zero resistor's proportional path is what returns a small step, so a larger resistor
* shortens the CSA decay. 0.8 MOhm keeps the 1/e decay above 60 us at the slow cold corner, at about
* 30% overshoot. A larger C_K would damp better but slows the bleed after a gain switch too much.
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
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52 $ 90 fF, with the drawn core's 10 fF of input-to-output coupling 100 fF
xcf_low0 in cf_low_plate sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 400 fF as four units of Cf
xcf_low1 in cf_low_plate sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf_low2 in cf_low_plate sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf_low3 in cf_low_plate sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcf_switch_p cf_low_plate hg fb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcf_switch_n cf_low_plate lg fb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf_park cf_low_plate lg in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The open plate is parked on in, which sits within a few tens of mV of out, so closing the switch
* moves out very little. Parking it on any other node would add that node noise through 400 fF.
xout_load out vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.68 pF
xout_load_low0 out out_load_plate sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 $ 3.1 pF in all, keeps the crossover near 4 MHz at 4 pF
xout_load_low1 out out_load_plate sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xout_load_low2 out out_load_plate sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xout_load_low3 out out_load_plate sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xout_load_switch out_load_plate lg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout_load_park out_load_plate lg out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends csa
