* excerpt of the extracted mixer_core from a mixer run at tt: 13 of its 78 devices and 4 of its 53 wire capacitors
.subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n vdd vss
X0 drain_p lo_p if_p vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X1 if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X2 drain_n lo_p if_n vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=1.0875 ps=7.79 w=7.5 l=0.15
X5 drain_n lo_n if_p vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=0.15
X3 xgm_source_p gate_p drain_p vss sky130_fd_pr__nfet_01v8 ad=0.90625 pd=6.54 as=0.90625 ps=6.54 w=6.25 l=0.35
X4 xgm_source_p gate_p drain_p vss sky130_fd_pr__nfet_01v8 ad=1.8125 pd=13.08 as=0.90625 ps=6.54 w=6.25 l=0.35
X9 drain_n gate_n xgm_source_n vss sky130_fd_pr__nfet_01v8 ad=0.90625 pd=6.54 as=1.8125 ps=13.08 w=6.25 l=0.35
X15 drain_n gate_n xgm_source_n vss sky130_fd_pr__nfet_01v8 ad=0.90625 pd=6.54 as=1.8125 ps=13.08 w=6.25 l=0.35
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.8125 pd=13.08 as=24.65 ps=176.96001 w=6.25 l=0.35
X45 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=0 ps=0 w=7.5 l=0.15
X10 vss xgm_source_n vss sky130_fd_pr__res_high_po_5p73 l=6.63
X18 vss xgm_source_n vss sky130_fd_pr__res_high_po_5p73 l=6.63
X36 if_p vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 drain_n drain_p 2.79255e-15
Cw1 drain_n gate_n 1.89399e-15
Cw2 drain_n gate_p 1.795e-17
Cw3 drain_n if_n 4.70946e-15
.ends
