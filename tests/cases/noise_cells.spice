* excerpt of the extracted mixer_core that a noise run at tt listed in its cells.spice (15 of its 94 devices
* and 2 of its 53 wire capacitors), and gm_bias as that run listed it
.subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n vdd vss
X5 xgm_source_p gate_p drain_p vss sky130_fd_pr__nfet_01v8 ad=0.90625 pd=6.54 as=0.90625 ps=6.54 w=6.25 l=0.35
X10 drain_p gate_p xgm_source_p vss sky130_fd_pr__nfet_01v8 ad=0.90625 pd=6.54 as=1.8125 ps=13.08 w=6.25 l=0.35
X11 drain_n gate_n xgm_source_n vss sky130_fd_pr__nfet_01v8 ad=0.90625 pd=6.54 as=1.8125 ps=13.08 w=6.25 l=0.35
X20 xgm_source_n gate_n drain_n vss sky130_fd_pr__nfet_01v8 ad=1.8125 pd=13.08 as=0.90625 ps=6.54 w=6.25 l=0.35
X0 drain_p lo_p if_p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X22 drain_p lo_n if_n vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X3 drain_n lo_p if_n vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X21 drain_n lo_n if_p vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X12 vss xgm_source_n vss sky130_fd_pr__res_high_po_5p73 l=6.63
X32 vss xgm_source_p vss sky130_fd_pr__res_high_po_5p73 l=6.63
X33 vdd if_n vdd sky130_fd_pr__res_high_po_5p73 l=17.6
X83 vdd if_p vdd sky130_fd_pr__res_high_po_5p73 l=17.6
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.8125 pd=13.08 as=18.85 ps=136.96001 w=6.25 l=0.35
X60 if_p vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X79 if_n vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 drain_n drain_p 2.8508e-15
Cw1 drain_n gate_n 1.87567e-15
.ends mixer_core

.subckt gm_bias vdd vss ibias lo_cm rf_p rf_n gate_p gate_n
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmk pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=3 mult=3
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=43 mult=43
xmpo bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=43 mult=43
xmq bias lo_cm mid vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmg mid bias source vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.35 ad=10.88 as=10.88 pd=75.58 ps=75.58
xrs source vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 m=3 mult=3
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2
xrg1 bias gate_p vss sky130_fd_pr__res_high_po w=1.41 l=40
xrg2 bias gate_n vss sky130_fd_pr__res_high_po w=1.41 l=40
xci1 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2
xci2 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2
cwire_gp gate_p vss 20f
cwire_gn gate_n vss 20f
.ends gm_bias
