* Bias block: current references, feedback tail current and shaper reference voltage
.subckt bias ibias hg icsa ishaper ktail vref vdd vss

* Every mirror ratio is counted in unit devices (w=1, l between 8 and 20) placed in parallel or
* in series. The models are binned by width, and other widths shift the threshold enough to
* spoil a weak-inversion ratio, while length scales cleanly inside the 8 to 20 um bin.

* reference diode with self-biased cascode
xrcas ibias ngate vss sky130_fd_pr__res_high_po w=0.35 l=30  $ 0.3 V drop sets the mirror drains
xmrefc0 ngate ibias nref vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two copies of the output cascode
xmrefc1 ngate ibias nref vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmref0 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA unit
xmref1 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref2 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref3 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref4 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref5 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref6 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref7 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref8 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref9 nref ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* csa current
xmcsac icsa ibias ncsa vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcsa0 ncsa ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsa1 ncsa ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsa2 ncsa ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsa3 ncsa ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcsa4 ncsa ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shaper current
xmshc ishaper ibias nshaper vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsh0 nshaper ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh1 nshaper ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh2 nshaper ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh3 nshaper ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh4 nshaper ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail chain, 46 nA
xmch0 pgate ngate chain1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ eight in series, 1/20 of a unit
xmch1 chain1 ngate chain2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch2 chain2 ngate chain3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch3 chain3 ngate chain4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch4 chain4 ngate chain5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch5 chain5 ngate chain6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch6 chain6 ngate chain7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch7 chain7 ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diode
xmpd0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 3.5 nA per unit, weak inversion
xmpd1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd5 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd6 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd7 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd8 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd9 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd10 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd11 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd12 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* A stack, 0.2 nA at both gains
* Stacks do not scale exactly with their total length, so the counts and lengths of both
* tail stacks were set in simulation (A at 0.2 nA, A + B at 1.0 nA).
xmka0 tail_a1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka1 tail_a2 pgate tail_a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka2 tail_a3 pgate tail_a2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka3 tail_a4 pgate tail_a3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka4 tail_a5 pgate tail_a4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka5 tail_a6 pgate tail_a5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka6 tail_a7 pgate tail_a6 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka7 tail_a8 pgate tail_a7 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka8 tail_a9 pgate tail_a8 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmka9 ktail pgate tail_a9 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* B stack, 0.8 nA more at low gain
xmkb0 tail_b1 tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkb1 tail_b2 tail_gate tail_b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkb2 ktail tail_gate tail_b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain select
* At high gain the B gate is pulled to vdd rather than left floating, so the B stack adds
* no leakage to the 0.2 nA.
xminvp hg_b hg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvn hg_b hg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmselp pgate hg tail_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmseln pgate hg_b tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff tail_gate hg_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply divider, vref = 7/30 vdd
* The sheet resistance spread alone is wider than the 0.38 to 0.46 V window, so vref is taken
* as a resistor ratio of the supply instead of a current times a resistor.
xrd0 vdd divider1 vss sky130_fd_pr__res_high_po w=0.35 l=60  $ 61 kOhm unit, 1 uA in the divider
xrd1 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd2 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd3 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd4 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd5 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd6 divider6 divider7 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd7 divider7 divider8 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd8 divider8 divider9 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd9 divider9 divider10 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd10 divider10 divider11 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd11 divider11 divider12 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd12 divider12 divider13 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd13 divider13 divider14 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd14 divider14 divider15 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd15 divider15 divider16 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd16 divider16 divider17 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd17 divider17 divider18 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd18 divider18 divider19 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd19 divider19 divider20 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd20 divider20 divider21 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd21 divider21 divider22 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd22 divider22 tap vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd23 tap divider23 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd24 divider23 divider24 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd25 divider24 divider25 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd26 divider25 divider26 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd27 divider26 divider27 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd28 divider27 divider28 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd29 divider28 vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* vref filter, about 4 MOhm and 10 pF, a corner near 4 kHz
* A plain RC keeps every node of the filter at a DC level that the divider sets.
xrfil tap vref vss sky130_fd_pr__res_high_po w=0.35 l=4300
xcfil0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ five units of about 2 pF
xcfil1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfil2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfil3 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfil4 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
