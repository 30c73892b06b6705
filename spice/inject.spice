* Inject block: test-charge capacitor and its switches
.subckt inject in strobe vinj vdd vss

* strobe buffer
xmbuf1p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbuf1n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbuf2p strobe_p strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbuf2n strobe_p strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plate to ground, strobe low
xmgnd plate strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the plate when in falls fast; the plate is re-driven after every edge, so the size costs no charge

* plate to vinj, strobe high
xmvinjn plate strobe_p vinj vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvinjp plate strobe_b vinj vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ carries the upper part of the 27 mV to 1.39 V range

* injection capacitor, 150 fF
xcinj in plate sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

.ends inject
