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
* Out, source and sub branches share the tail 4:4:1 at balance. The source branch is folded up to a
* PMOS mirror from vdd, so nothing on in can conduct backwards when in rises above the tail. The
* hold node integrates the out branch less four times the sub branch, so the pair balances at equal
* gates whatever the leakage. Units are only 4 um long: at 20 um the source units' channel charge,
* released when ktail follows a full-scale step down, reached in through the fold as about 2 fC.
xpair_out0 hold_feed out_shifted ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_out1 hold_feed out_shifted ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_out2 hold_feed out_shifted ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_out3 hold_feed out_shifted ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_source0 source_fold vrefk ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_source1 source_fold vrefk ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_source2 source_fold vrefk ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_source3 source_fold vrefk ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpair_sub sub_gate vrefk ktail ktail sky130_fd_pr__pfet_01v8_hvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source branch into in
xfold_diode source_fold source_fold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short, keeps both mirror poles far above the decay rate
xfold_mirror source_gate source_fold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsource_diode source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsource in source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ from vdd, off rather than reversed when in rises

* sub mirror, 1:4 out of hold_feed
xsub_diode sub_gate sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsub_mirror0 hold_feed sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsub_mirror1 hold_feed sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsub_mirror2 hold_feed sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsub_mirror3 hold_feed sub_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* freeze switch
* While the CSA is out of range the pair is cut off from the hold node, which keeps its charge, and
* hold_feed is parked at vss. Left open, it would rise to ktail and turn the tail into the source
* branch, which then charges in against the discharge.
xfreeze_n hold_feed freeze_b hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, under 25 pA off at ff_hot
xfreeze_p hold_feed freeze hold vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark hold_feed freeze vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* held mirror
* The mirror gate is the integrator itself. Its source line in the bias leaf (15 MOhm) degenerates
* it, so its transconductance grows far less than its current from 0.1 to 10 nA.
xmirror in hold hold_ground vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=100 ad=14.5 as=14.79 pd=29 ps=31.58 $ carries up to 20 nA, long L for low off current
xhold_store0 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 65 pF in all, as 36 units
xhold_store1 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store2 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store3 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store4 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store5 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store6 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store7 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store8 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store9 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store10 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store11 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store12 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store13 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store14 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store15 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store16 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store17 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store18 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store19 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store20 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store21 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store22 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store23 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store24 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store25 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store26 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store27 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store28 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store29 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store30 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store31 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store32 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store33 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store34 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xhold_store35 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* timer bias
* Every timer node rests at 0 V, where its weak sink and the solver's gmin agree, and a window
* is open while its node is high. Timer capacitors return to vdd, so a supply ramp starts them open.
xtimer_sink timer_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA
xtimer_diode timer_gate timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_fold timer_ngate timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 nA
xtimer_ndiode timer_ngate timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hg window, about 0.7 ms after hg rises
xhg_timer_set hg_timer hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the window ready at low gain
xhg_timer_sink hg_timer timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_cap vdd hg_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-on window, about 60 ms, three units discharged through a stack of 24
xpower_on_sink0 power_on_timer timer_ngate power_on_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink1 power_on_stack1 timer_ngate power_on_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink2 power_on_stack2 timer_ngate power_on_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink3 power_on_stack3 timer_ngate power_on_stack4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink4 power_on_stack4 timer_ngate power_on_stack5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink5 power_on_stack5 timer_ngate power_on_stack6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink6 power_on_stack6 timer_ngate power_on_stack7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink7 power_on_stack7 timer_ngate power_on_stack8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink8 power_on_stack8 timer_ngate power_on_stack9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink9 power_on_stack9 timer_ngate power_on_stack10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink10 power_on_stack10 timer_ngate power_on_stack11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink11 power_on_stack11 timer_ngate power_on_stack12 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink12 power_on_stack12 timer_ngate power_on_stack13 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink13 power_on_stack13 timer_ngate power_on_stack14 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink14 power_on_stack14 timer_ngate power_on_stack15 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink15 power_on_stack15 timer_ngate power_on_stack16 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink16 power_on_stack16 timer_ngate power_on_stack17 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink17 power_on_stack17 timer_ngate power_on_stack18 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink18 power_on_stack18 timer_ngate power_on_stack19 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink19 power_on_stack19 timer_ngate power_on_stack20 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink20 power_on_stack20 timer_ngate power_on_stack21 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink21 power_on_stack21 timer_ngate power_on_stack22 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink22 power_on_stack22 timer_ngate power_on_stack23 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_sink23 power_on_stack23 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_cap0 vdd power_on_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpower_on_cap1 vdd power_on_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpower_on_cap2 vdd power_on_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* window logic
* window is high while the power-on window is open, or while hg is high and its window is open.
xpower_on_closed_p power_on_closed power_on_timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_closed_n power_on_closed power_on_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_closed_p hg_closed hg_timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_closed_n hg_closed hg_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p0 window power_on_closed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p1 window_pull lg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_p2 window hg_closed window_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n0 window power_on_closed window_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n1 window_mid lg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_n2 window_mid hg_closed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv_p window_b window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv_n window_b window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_p0 hg_window_pull lg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_p1 hg_window hg_closed hg_window_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_n0 hg_window lg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_window_n1 hg_window hg_closed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold bleed after a switch to high gain
* The switch leaves the sink too strong for the smaller tail, and the fast pair alone needs several
* ms at zero leakage. Inside the hg window only, while out sits 0.13 V over in, the hold capacitor
* is drained with about 20 nA.
xrail_sense rail_flag vrefk_foot out out sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled copy of vrefk_shift, 5 nA at rest
xrail_sink rail_flag nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA threshold
xbleed_on_p0 bleed_on_b rail_flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_on_p1 bleed_on_b hg_window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_on_n0 bleed_on_b rail_flag bleed_on_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_on_n1 bleed_on_mid hg_window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_on_inv_p bleed_on bleed_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_on_inv_n bleed_on bleed_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed hold bleed_on bleed_limit0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low off current
xbleed_limit0 bleed_limit0 nbias bleed_limit1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit1 bleed_limit1 nbias bleed_limit2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit2 bleed_limit2 nbias bleed_limit3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit3 bleed_limit3 nbias bleed_limit4 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_limit4 bleed_limit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While the bleed runs, the tail gets about 0.6 nA more, so that the pair brings out off the rail
* against the current coupled through the mirror gate-drain capacitance.
xboost_switch boost_gate bleed_on boost_foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_sink boost_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_diode boost_gate boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost_off boost_gate hg_window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the boost off outside the window
xboost ktail boost_gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt and long L give 1/70 of the diode, 0.5 to 1 nA

* fast hold drive
* A second pair, on only inside a window, compares the same gates as the feedback pair with about
* 6 nA and drives hold both ways. It refills the hold node after power-up and drains it after a
* switch to high gain, and it is balanced where the feedback pair is, so nothing is left when it stops.
xfast_tail fast_top timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_switch fast_common window_b fast_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_out hold out_shifted fast_common fast_common sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so its common source stays near ktail
xfast_ref fast_gate vrefk fast_common fast_common sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast_diode fast_gate fast_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_sink hold fast_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_off fast_gate window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the sink at once when the window ends

* range flags
* The rail flag above rises once out is about 0.13 V over in. low rises once out is a threshold
* voltage of low_sense below in, where a full-scale step has not reached.
xlow_sense low_mirror in out vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate only on in
xlow_diode low_mirror low_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_copy low low_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sink low timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 nA threshold
xrailed_b_p0 railed_b_pull rail_flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_b_p1 railed_b low railed_b_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_b_n0 railed_b rail_flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_b_n1 railed_b low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_p railed railed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_n railed railed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freeze timer
* Set to vdd on each rising edge of railed, then two units discharge through a stack of 32 in about
* 50 ms, and the freeze ends. The timer rests run out, so at DC nothing is frozen.
xset_cap set_kick railed sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xset_sink set_kick timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 us
xset_b_p set_b set_kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_n set_b set_kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_set freeze_timer set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink0 freeze_timer timer_ngate freeze_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink1 freeze_stack1 timer_ngate freeze_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink2 freeze_stack2 timer_ngate freeze_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink3 freeze_stack3 timer_ngate freeze_stack4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink4 freeze_stack4 timer_ngate freeze_stack5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink5 freeze_stack5 timer_ngate freeze_stack6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink6 freeze_stack6 timer_ngate freeze_stack7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink7 freeze_stack7 timer_ngate freeze_stack8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink8 freeze_stack8 timer_ngate freeze_stack9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink9 freeze_stack9 timer_ngate freeze_stack10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink10 freeze_stack10 timer_ngate freeze_stack11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink11 freeze_stack11 timer_ngate freeze_stack12 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink12 freeze_stack12 timer_ngate freeze_stack13 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink13 freeze_stack13 timer_ngate freeze_stack14 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink14 freeze_stack14 timer_ngate freeze_stack15 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink15 freeze_stack15 timer_ngate freeze_stack16 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink16 freeze_stack16 timer_ngate freeze_stack17 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink17 freeze_stack17 timer_ngate freeze_stack18 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink18 freeze_stack18 timer_ngate freeze_stack19 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink19 freeze_stack19 timer_ngate freeze_stack20 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink20 freeze_stack20 timer_ngate freeze_stack21 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink21 freeze_stack21 timer_ngate freeze_stack22 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink22 freeze_stack22 timer_ngate freeze_stack23 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink23 freeze_stack23 timer_ngate freeze_stack24 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink24 freeze_stack24 timer_ngate freeze_stack25 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink25 freeze_stack25 timer_ngate freeze_stack26 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink26 freeze_stack26 timer_ngate freeze_stack27 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink27 freeze_stack27 timer_ngate freeze_stack28 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink28 freeze_stack28 timer_ngate freeze_stack29 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink29 freeze_stack29 timer_ngate freeze_stack30 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink30 freeze_stack30 timer_ngate freeze_stack31 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_sink31 freeze_stack31 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_cap0 vdd freeze_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xfreeze_cap1 vdd freeze_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xexpired_p expired freeze_timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_n expired freeze_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_b_p expired_b expired vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_b_n expired_b expired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window kick
* The power-on window opens again when the timer runs out while out is still out of range, or when
* out leaves either rail after it had run out. The fast hold drive then settles the hold node where
* the feedback pair would. Each edge has a kick node of its own, so the two edges of a swing from
* one rail to the other cannot cancel. Kick nodes rest at 0 V, with no DC path from the edges.
xlow_b_p low_b low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_b_n low_b low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_b_p high_b rail_flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_b_n high_b rail_flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_rise_cap kick_rise expired sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkick_rise_sink kick_rise timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 us
xkick_low_cap kick_low low_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkick_low_sink kick_low timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_high_cap kick_high high_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkick_high_sink kick_high timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_p0 kick_pull kick_rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_p1 kick_leave kick_low kick_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_p2 kick_b kick_high kick_leave vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_p3 kick_b expired kick_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_n0 kick_b kick_rise vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_n1 kick_b kick_low kick_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_n2 kick_b kick_high kick_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_b_n3 kick_mid expired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick power_on_timer kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freeze logic, freeze_b low while out is out of range, the timer runs and no window is open
xfreeze_b_p0 freeze_b railed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_p1 freeze_b expired_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_p2 freeze_b window_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_n0 freeze_b railed freeze_mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_n1 freeze_mid0 expired_b freeze_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_n2 freeze_mid1 window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_inv_p freeze freeze_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_inv_n freeze freeze_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


* refill
* The tail gets a copy of the low sense current, up to about 6 nA. A CSA output held low then
* refills the hold node in milliseconds rather than a quarter of a second, because out low sends
* the whole tail through the out branch. The freeze keeps it off the hold node until the timer runs
* out, and a full-scale step draws only some tens of pA here.
xrefill_source refill_top timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the fast tail
xrefill_gate ktail low_mirror refill_top vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up clamp
xclamp in in out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ charges in while out is railed, body at vdd

* gain select
xlg_p lg hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlg_n lg hg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=6.40 l=6.40 $ 87 fF, with the drawn core's 8 fF of input-to-output coupling and its loop gain 100 fF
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
