* charge-sensitive amplifier core with held leakage feedback
.subckt csa in out fb hg ktail nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd vss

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
* A freeze below the range opens this gate and parks hold_feed, where the out branch then carries
* the whole tail. Left open, hold_feed would rise to ktail and turn the tail into the source branch,
* which charges in against the discharge. The park is current limited, since the gate and the park
* overlap on the slow edges of the low flag.
xfreeze_n hold_feed hold_cut_b hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, under 25 pA off at ff_hot
xfreeze_p hold_feed hold_cut hold vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark hold_feed hold_cut park_foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_limit park_foot timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 12 nA, ten times the low-gain tail

* held mirror
* The mirror gate is the integrator itself. Its source line in the bias leaf (15 MOhm) degenerates
* it, so its transconductance grows far less than its current from 0.1 to 10 nA. The device is
* small: a mirror of 2000 um2 let its channel charge hold its source line up in the shaping band,
* and it added 590 e at 10 nA against the 323 e of 2qI.
xmirror in hold hold_ground vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 um2, so little channel charge on hold_ground; lvt keeps hold low at 10 nA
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

* hg window, about 5 ms after hg rises, eight in series
xhg_timer_set hg_timer hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the window ready at low gain
xhg_timer_sink0 hg_timer timer_ngate hg_timer_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink1 hg_timer_stack1 timer_ngate hg_timer_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink2 hg_timer_stack2 timer_ngate hg_timer_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink3 hg_timer_stack3 timer_ngate hg_timer_stack4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink4 hg_timer_stack4 timer_ngate hg_timer_stack5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink5 hg_timer_stack5 timer_ngate hg_timer_stack6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink6 hg_timer_stack6 timer_ngate hg_timer_stack7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_sink7 hg_timer_stack7 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg_timer_cap vdd hg_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-on window, about 20 ms, one unit discharged through a stack of 24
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
xpower_on_cap vdd power_on_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* window logic
* window is high while the power-on window is open, or while hg is high and its window is open.
* Every aid that moves the hold node acts only inside a window, so none of it is left at DC.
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
xinner_cap_window_pull window_pull vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=16 $ 128 fF, so a turning-off device or a coupled edge moves the inner node by tens of mV, not past a rail
xinner_cap_window_mid window_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xwindow_inv_p window_b window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv_n window_b window vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail flag
xrail_sense rail_flag vrefk_foot out out sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled copy of vrefk_shift, 5 nA at rest
xrail_sink rail_flag nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA threshold

* hold drain
* Inside a window a second pair compares the feedback pair's gates with about 12 nA. Only the
* excess of its reference side is used, which is there only while out sits over its balance. Four
* times that excess drains the hold node and a quarter of it is fed into in, which keeps out near
* its balance while the hold node falls toward its own, so the hold node lands without overshoot.
* A hit only takes out down, so a hit inside a window moves the hold node no more than outside it.
xdrain_tail drain_top timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_switch drain_common window_b drain_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_off drain_common window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pair off outside the windows
xdrain_out drain_low out_shifted drain_common drain_common sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrain_ref drain_high vrefk drain_common drain_common sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrain_low_diode drain_low drain_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_low_mirror drain_high drain_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_high_diode drain_high drain_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes only the excess
xdrain hold drain_high vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrain_feed_copy0 drain_feed drain_high drain_feed_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in series, a quarter of the excess
xdrain_feed_copy1 drain_feed_stack1 drain_high drain_feed_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_feed_copy2 drain_feed_stack2 drain_high drain_feed_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_feed_copy3 drain_feed_stack3 drain_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_feed_diode drain_feed drain_feed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_feed in drain_feed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output floor
* out is held over vss by a clamp from in whose gate copies a 50 nA replica to vss, so the CSA keeps
* in at its level while the sink is too weak, and the clamp carries exactly the shortfall.
xfloor_source floor_gate timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA
xfloor_replica floor_gate floor_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfloor in floor_gate out vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 nA about 0.15 V over vss

* hold keeper
* The hold node is kept over the level at which the held mirror would sink about a quarter of its
* current without leakage, so a hold node that starts empty is refilled in milliseconds. Ten copies
* of the mirror on the line's base at about 0.24 nA set that level. They stay off hold_ground, whose
* capacitance lets the mirror's noise through in the shaping band. A small OTA drives hold up through
* a diode only while hold is under that level, so the keeper is off in normal operation.
xkeep_source0 keep_stack1 timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source1 keep_stack2 timer_gate keep_stack1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source2 keep_stack3 timer_gate keep_stack2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source3 keep_stack4 timer_gate keep_stack3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source4 keep_stack5 timer_gate keep_stack4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source5 keep_stack6 timer_gate keep_stack5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source6 keep_stack7 timer_gate keep_stack6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source7 keep_stack8 timer_gate keep_stack7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source8 keep_stack9 timer_gate keep_stack8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_source9 keep_ref timer_gate keep_stack9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_replica0 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica1 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica2 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica3 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica4 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica5 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica6 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica7 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica8 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_replica9 keep_ref keep_ref hold_base vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkeep_tail keep_common timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 nA
xkeep_hold keep_out hold keep_common vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_refin keep_ngate keep_ref keep_common vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_ndiode keep_ngate keep_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_nmirror keep_out keep_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_diode keep_out keep_out hold vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks any pull down on hold

* range flags
* The rail flag rises once out is about 0.13 V over in. low rises once out is about a threshold
* voltage under in, where a full-scale step does not reach at any corner.
xlow_sense low_mirror in out vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short, since its gate charge between in and out adds to Cf
xlow_diode low_mirror low_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_copy low low_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sink low timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 25 nA, so a full-scale hit at the fast hot corner stays under it
xrailed_b_p0 railed_b_pull rail_flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_b_p1 railed_b low railed_b_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_b_n0 railed_b rail_flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_b_n1 railed_b low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_cap_railed_b_pull railed_b_pull vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xrailed_p railed railed_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrailed_n railed railed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freeze timer
* Set to vdd on each rising edge of either flag, then one unit discharges through a stack of 16 in
* about 15 ms, and the freeze ends. With the floor clamp, ten times full scale clears in under 5 ms.
* The timer rests run out, so at DC nothing is frozen.
* Each flag has a kick node of its own, so a swing from one rail to the other, whose two edges
* come together, still sets the timer.
* Only the rising edge of a kick driver is sharp. Its pull-down runs through three 2.4 nA limiters,
* so the falling edge takes about half a millisecond and the kick node, which nothing but its weak
* stack holds, stays within 60 mV of vss. A sharp fall drove that node to -0.9 V at every freeze.
xhigh_p high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its off current stays far under the limiters' nA at ff_hot
xhigh_limit0 high timer_ngate high_stack vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_limit1 high_stack timer_ngate high_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_limit2 high_stack2 timer_ngate high_foot vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_n high_foot high_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_foot_hold high_foot high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the foot at vdd while the switch is off, so it has a level at DC and no charge to share
xlow_buf_p low_buf low_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_buf_limit0 low_buf timer_ngate low_buf_stack vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_buf_limit1 low_buf_stack timer_ngate low_buf_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_buf_limit2 low_buf_stack2 timer_ngate low_buf_foot vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_buf_n low_buf_foot low_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_buf_foot_hold low_buf_foot low_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_high_cap set_high high sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xset_high_sink0 set_high timer_ngate set_high_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_high_sink1 set_high_stack1 timer_ngate set_high_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_high_sink2 set_high_stack2 timer_ngate set_high_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_high_sink3 set_high_stack3 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_low_cap set_low low_buf sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xset_low_sink0 set_low timer_ngate set_low_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_low_sink1 set_low_stack1 timer_ngate set_low_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_low_sink2 set_low_stack2 timer_ngate set_low_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_low_sink3 set_low_stack3 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_p0 set_pull set_high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_p1 set_b set_low set_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_n0 set_b set_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_b_n1 set_b set_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_cap_set_pull set_pull vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=16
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
xfreeze_sink15 freeze_stack15 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_cap vdd freeze_timer sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The timer falls by mV per ms, so three inverters in a row give expired an edge of about a
* microsecond, sharp enough for the kick below, with no latch in the way of the operating point.
xexpired_a_p expired_a freeze_timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_a_n expired_a freeze_timer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_c_p expired_c expired_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_c_n expired_c expired_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_p expired expired_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_n expired expired_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_b_p expired_b expired vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xexpired_b_n expired_b expired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* freeze logic, freeze_b low while out is out of range, the timer runs and no window is open
xfreeze_b_p0 freeze_b railed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_p1 freeze_b expired_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_p2 freeze_b window_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_n0 freeze_b railed freeze_mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_n1 freeze_mid0 expired_b freeze_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfreeze_b_n2 freeze_mid1 window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_cap_freeze_mid0 freeze_mid0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xinner_cap_freeze_mid1 freeze_mid1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=16


* freeze split by rail
* A low freeze opens the hold gate and parks hold_feed, where the out branch carries the whole tail.
* A high freeze only cuts the sub mirror, since the out branch is off there, so hold_feed never jumps
* onto ktail and the source branch when the freeze ends.
xlow_b_p low_b low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_b_n low_b low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_b_p high_b rail_flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_b_n high_b rail_flag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cut_p0 hold_cut_pull freeze_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cut_p1 hold_cut low_b hold_cut_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cut_n0 hold_cut freeze_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cut_n1 hold_cut low_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_cap_hold_cut_pull hold_cut_pull vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xhold_cut_inv_p hold_cut_b hold_cut vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cut_inv_n hold_cut_b hold_cut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsub_cut_p0 sub_cut_pull freeze_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsub_cut_p1 sub_cut high_b sub_cut_pull vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsub_cut_n0 sub_cut freeze_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsub_cut_n1 sub_cut high_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_cap_sub_cut_pull sub_cut_pull vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xsub_off sub_gate sub_cut vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, its off current is a small share of the sub branch

* re-arm
* The rising edge of expired, while out is still out of range, opens the power-on window again.
* Its kick comes from a driver of its own with the limited fall, since expired must fall fast.
* The kick node rests at 0 V with no DC path from the edge, so no window is open at DC. A level
* there instead left the operating point to a transient start at most corners.
xrearm_drive_p rearm_drive expired_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_drive_limit0 rearm_drive timer_ngate rearm_drive_stack vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_drive_limit1 rearm_drive_stack timer_ngate rearm_drive_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_drive_limit2 rearm_drive_stack2 timer_ngate rearm_drive_foot vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_drive_n rearm_drive_foot expired_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_drive_foot_hold rearm_drive_foot expired_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_cap rearm_kick rearm_drive sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrearm_sink0 rearm_kick timer_ngate rearm_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_sink1 rearm_stack1 timer_ngate rearm_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_sink2 rearm_stack2 timer_ngate rearm_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_sink3 rearm_stack3 timer_ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_b_p0 rearm_b railed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_b_p1 rearm_b rearm_kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_b_n0 rearm_b railed rearm_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrearm_b_n1 rearm_mid rearm_kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinner_cap_rearm_mid rearm_mid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=16
xrearm power_on_timer rearm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* refill
* Inside a window the hold node gets four times the floor clamp current, unless it is frozen, so it
* rises toward its balance at a rate that shrinks as it nears it. The gain is in the copies, so only
* one device with its well at vdd sits on hold_feed.
xrefill_copy0 refill_gate floor_gate out vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefill_copy1 refill_gate floor_gate out vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefill_copy2 refill_gate floor_gate out vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefill_copy3 refill_gate floor_gate out vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefill_diode refill_gate refill_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefill_off refill_gate window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the refill off outside the windows
xrefill_limit refill_top timer_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at most about 6 nA, far under what the mirror sinks with hold high
xrefill hold_feed refill_gate refill_top vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
