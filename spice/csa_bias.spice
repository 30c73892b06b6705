* CSA bias: replicas, filtered gate lines and the feedback level shifters
.subckt csa_bias out hg icsa nbias sink_gate load_gate ncasc_gate pcasc_gate vrefk vrefk_foot
+ out_shifted hold_ground hold_base vdd vss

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

* feedback references
* The pair gates sit one pfet_01v8 Vgs below ktail, and ktail must stay just above in. Both shifters
* below are the same device, so vrefk tracks in and the pair, and out settles close to in.
xin_replica in_copy in_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input device at 1/100
xin_replica_sink in_copy nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xvrefk_shift vrefk vrefk_foot in_copy in_copy sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=21.74 ps=41.74 $ 0.2 uA at high gain, 0.1 uA at low
xvrefk_lift vrefk vrefk_mid vss sky130_fd_pr__res_high_po w=0.35 l=750 $ sets ktail, high enough for the hold node at 10 nA and clear of vdd
xvrefk_lift_foot vrefk_mid vrefk_foot vss sky130_fd_pr__res_high_po w=0.35 l=300
xvrefk_sink vrefk_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA at both gains
xvrefk_sink_hg vrefk_foot nbias_hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA more at high gain
xout_shift out_shifted out_foot out out sky130_fd_pr__pfet_01v8 w=100 l=2 nf=5 ad=17.4 as=17.4 pd=21.74 ps=41.74 $ matches vrefk_shift
xout_lift out_shifted out_mid vss sky130_fd_pr__res_high_po w=0.35 l=750
xout_lift_foot out_mid out_foot vss sky130_fd_pr__res_high_po w=0.35 l=300
xout_shift_sink out_foot nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_shift_sink_hg out_foot nbias_hg vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_hg_pass nbias_hg hg nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the high-gain sinks' gates on nbias
xshift_hg_off nbias_hg lg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and on vss at low gain

* At low gain the tail is five times larger. Both shifters then run at 0.1 uA instead of 0.2 uA,
* which lowers vrefk by about 50 mV and keeps ktail below vdd - 0.25 V. The gain is switched
* at the sinks' gates, not across the lift: a step of out carries out_foot under vss through the
* shift device's gate, and no switch with its gate at vdd may sit on that node.

* headroom trim
* Where the input device's Vgs is small (fast and hot), in sits only 0.3 V below vdd and out follows
* it into the PMOS cascode's headroom. The sense device compares in_copy with the cascode gate and
* there draws about 60 nA from the out lift, which sets out about 70 mV lower. At the other corners
* it draws 10 nA or less and out moves 15 mV or less. Its current carries no signal, so the hold loop
* gain is unchanged.
xheadroom_sense headroom_gate pcasc_gate in_copy in_copy sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheadroom_diode headroom_gate headroom_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheadroom_sink out_mid headroom_gate vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18

* mirror source line
* The held mirror returns through this resistor, which degenerates it by 0.15 V at 10 nA and a
* few mV without leakage, so its transconductance grows far less than its current. hold_ground has
* no capacitor, since one there undoes the degeneration in the shaping band and lets the mirror's
* channel noise into in. The 0.1 V base lets hold go below the mirror source at the fast hot corner,
* and without it the operating point at ss_cold, high gain and no leakage fell back to a transient.
xhold_ground_leg hold_base icsa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xhold_ground_base hold_base vss vss sky130_fd_pr__res_high_po w=0.35 l=70 $ 0.1 V
xhold_ground_degen hold_ground hold_base vss sky130_fd_pr__res_high_po w=0.35 l=16150 $ 15 MOhm, sets the slow loop's damping at 10 nA

* gain select
xlg_p lg hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlg_n lg hg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire-load estimates, the lines to the drawn core
cwire_vrefk vrefk vss 10f
cwire_out_shifted out_shifted vss 10f
cwire_hold_ground hold_ground vss 10f
.ends csa_bias
