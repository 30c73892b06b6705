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
* The diode and the mirror share their source line, whose resistance in the bias leaf (30 MOhm)
* degenerates both alike. Their ratio stays k, while the mirror transconductance at 10 nA falls to
* about 1/30 MOhm, so the hold loop keeps its damping from 0 to 10 nA.
xhold_diode hold hold hold_ground vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror in hold hold_ground vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=100 ad=14.5 as=14.79 pd=29 ps=31.58 $ k = 100, long L for low off current
xhold_zero hold hold_store vss sky130_fd_pr__res_high_po w=0.35 l=4300 $ 4 MOhm, zero near the loop crossover
xhold_zero_bypass hold hold_store sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ keeps the zero resistor noise off in
xhold_store0 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 65 pF in all, as 36 units
xhold_store1 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store2 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store3 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store4 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store5 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store6 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store7 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store8 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store9 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store10 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store11 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store12 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store13 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store14 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store15 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store16 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store17 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store18 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store19 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store20 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store21 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store22 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store23 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store24 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store25 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store26 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store27 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store28 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store29 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store30 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store31 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store32 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store33 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store34 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store35 hold_store vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* window timers
* Both windows run on about 50 nA from nbias. The hg window charges one unit from 0 V after hg
* rises and lasts about 0.6 ms. The power-on window charges three units through a stack of 48 and
* lasts about 60 ms, which covers the input charging through the clamp (up to 30 ms at
* ff_cold with 20 pF) and the refill after it.
xtimer_sink timer_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_diode timer_gate timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_source hg_timer timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_reset hg_timer lg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_cap hg_timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpower_on_source0 power_on_stack1 timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source1 power_on_stack2 timer_gate power_on_stack1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source2 power_on_stack3 timer_gate power_on_stack2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source3 power_on_stack4 timer_gate power_on_stack3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source4 power_on_stack5 timer_gate power_on_stack4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source5 power_on_stack6 timer_gate power_on_stack5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source6 power_on_stack7 timer_gate power_on_stack6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source7 power_on_stack8 timer_gate power_on_stack7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source8 power_on_stack9 timer_gate power_on_stack8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source9 power_on_stack10 timer_gate power_on_stack9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source10 power_on_stack11 timer_gate power_on_stack10 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source11 power_on_stack12 timer_gate power_on_stack11 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source12 power_on_stack13 timer_gate power_on_stack12 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source13 power_on_stack14 timer_gate power_on_stack13 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source14 power_on_stack15 timer_gate power_on_stack14 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source15 power_on_stack16 timer_gate power_on_stack15 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source16 power_on_stack17 timer_gate power_on_stack16 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source17 power_on_stack18 timer_gate power_on_stack17 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source18 power_on_stack19 timer_gate power_on_stack18 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source19 power_on_stack20 timer_gate power_on_stack19 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source20 power_on_stack21 timer_gate power_on_stack20 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source21 power_on_stack22 timer_gate power_on_stack21 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source22 power_on_stack23 timer_gate power_on_stack22 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source23 power_on_stack24 timer_gate power_on_stack23 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source24 power_on_stack25 timer_gate power_on_stack24 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source25 power_on_stack26 timer_gate power_on_stack25 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source26 power_on_stack27 timer_gate power_on_stack26 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source27 power_on_stack28 timer_gate power_on_stack27 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source28 power_on_stack29 timer_gate power_on_stack28 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source29 power_on_stack30 timer_gate power_on_stack29 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source30 power_on_stack31 timer_gate power_on_stack30 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source31 power_on_stack32 timer_gate power_on_stack31 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source32 power_on_stack33 timer_gate power_on_stack32 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source33 power_on_stack34 timer_gate power_on_stack33 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source34 power_on_stack35 timer_gate power_on_stack34 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source35 power_on_stack36 timer_gate power_on_stack35 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source36 power_on_stack37 timer_gate power_on_stack36 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source37 power_on_stack38 timer_gate power_on_stack37 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source38 power_on_stack39 timer_gate power_on_stack38 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source39 power_on_stack40 timer_gate power_on_stack39 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source40 power_on_stack41 timer_gate power_on_stack40 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source41 power_on_stack42 timer_gate power_on_stack41 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source42 power_on_stack43 timer_gate power_on_stack42 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source43 power_on_stack44 timer_gate power_on_stack43 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source44 power_on_stack45 timer_gate power_on_stack44 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source45 power_on_stack46 timer_gate power_on_stack45 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source46 power_on_stack47 timer_gate power_on_stack46 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_source47 power_on_timer timer_gate power_on_stack47 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_cap0 power_on_timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpower_on_cap1 power_on_timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpower_on_cap2 power_on_timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* window logic, window_b low while hg is fresh or the supply is fresh
xhg_fresh_p hg_fresh hg_timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_fresh_n hg_fresh hg_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_fresh_p power_on_fresh power_on_timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_fresh_n power_on_fresh power_on_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p0 window_pull hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p1 window_pull hg_fresh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p2 window_b power_on_fresh window_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n0 window_b hg window_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n1 window_mid hg_fresh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n2 window_b power_on_fresh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_p0 hg_window_b hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_p1 hg_window_b hg_fresh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_n0 hg_window_b hg hg_window_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_n1 hg_window_mid hg_fresh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_inv_p hg_window hg_window_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_inv_n hg_window hg_window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold bleed after a switch to high gain
* The switch leaves the sink too strong for the smaller tail, and the fast pair alone needs several
* ms at zero leakage. Inside the hg window only, while out sits 0.13 V over in, the hold capacitor
* is drained with about 8 nA. It drains hold_store, not hold, so the zero resistor adds no step.
xrail_sense rail_flag vrefk_foot out out sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled copy of vrefk_shift, 5 nA at rest
xrail_sink rail_flag nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA threshold
xbleed hold_store rail_flag bleed_top vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low off current
xbleed_gate bleed_top hg_window bleed_limit0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit0 bleed_limit0 nbias bleed_limit1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit1 bleed_limit1 nbias bleed_limit2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit2 bleed_limit2 nbias bleed_limit3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit3 bleed_limit3 nbias bleed_limit4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit4 bleed_limit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While the bleed runs, the tail gets about 0.6 nA more, so that the pair brings out off the rail
* against the current coupled through the mirror gate-drain capacitance.
xboost_switch boost_gate rail_flag boost_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_gate boost_mid hg_window boost_foot vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_sink boost_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_diode boost_gate boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost ktail boost_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt and long L give 1/70 of the diode, 0.5 to 1 nA

* fast hold drive
* A second pair, on only inside a window, compares the same gates as the feedback pair with about
* 6 nA and drives hold both ways. It refills the hold node after power-up and drains it after a
* switch to high gain, and it is balanced where the feedback pair is, so nothing is left when it stops.
xfast_tail fast_top timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_switch fast_common window_b fast_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_out hold out_shifted fast_common fast_common sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its common source stays near ktail
xfast_ref fast_gate vrefk fast_common fast_common sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast_diode fast_gate fast_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_sink hold fast_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_off fast_gate window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the sink at once when the window ends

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
