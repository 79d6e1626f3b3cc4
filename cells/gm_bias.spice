* gm_bias: replica stack for the gm pair, gate feed and RF coupling

.subckt gm_bias vdd vss ibias lo_cm rf_p rf_n gate_p gate_n

* replica at 1/6 of one gm side, diode taken from the top
* so the replica gm device sees the pair's Vds
xmq ibias lo_cm mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmg mid ibias source vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.35 ad=3.63 as=3.63 pd=25.58 ps=25.58
* one 448 ohm unit, six times R_S
xrs source vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63

* bias node filter, 2 pF keeps the replica's noise off the gates
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* gate feed, 10 kohm against 2 pF gives a 8 MHz corner
xrg1 ibias gate_p vss sky130_fd_pr__res_high_po w=1.41 l=40
xrg2 ibias gate_n vss sky130_fd_pr__res_high_po w=1.41 l=40

* RF coupling, 2 pF against 0.24 pF of gate
xci1 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xci2 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire load estimates
cwire_gp gate_p vss 20f
cwire_gn gate_n vss 20f

.ends gm_bias
