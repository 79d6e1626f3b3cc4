* the drawn core's cells as the schematic run lists them

.subckt gm_pair gate_p gate_n drain_p drain_n vss
xm1 drain_p gate_p source_p vss sky130_fd_pr__nfet_01v8 w=75 l=0.35 ad=21.75 as=21.75
+ pd=150.58 ps=150.58
xm2 drain_n gate_n source_n vss sky130_fd_pr__nfet_01v8 w=75 l=0.35 ad=21.75 as=21.75 pd=150.58 ps=150.58
xrs1 source_p vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 mult=6 m=6
xrs2 source_n vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 mult=6 m=6
.ends gm_pair

.subckt switch_quad drain_p drain_n lo_p lo_n if_p if_n vss
xq1 if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq2 if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq3 if_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq4 if_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends switch_quad

.subckt rc_load vdd if_p if_n
xrl1 vdd if_p vdd sky130_fd_pr__res_high_po w=5.73 l=13.8
xrl2 vdd if_n vdd sky130_fd_pr__res_high_po w=5.73 l=13.8
xcl1 if_p vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl2 if_n vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends rc_load

.subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n vdd vss
xgm gate_p gate_n drain_p drain_n vss gm_pair
xsq drain_p drain_n lo_p lo_n if_p if_n vss switch_quad
xrl vdd if_p if_n rc_load
.ends mixer_core
