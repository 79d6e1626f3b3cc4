* gm_bias: replica stack for the gm pair, gate feed and RF coupling

.subckt gm_bias vdd vss ibias lo_cm rf_p rf_n gate_p gate_n

* input mirror, 1:3
* The replica runs at half a gm side for matching, so the weighted current is
* tripled here and the cell still takes about 71 uA for 0.43 mA a side.
* L of 4 um for area at a low Vdsat: xmk keeps 170 mV of margin at ss, -40 C, 1.52 V.
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmk pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=3 mult=3

* PMOS mirror 1:1, 43 fingers of w=24 l=3 at 5 uA
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=43 mult=43
xmpo bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=43 mult=43

* replica at 1/2 of one gm side, diode taken from the top
* so the replica gm device sees the pair's Vds
xmq bias lo_cm mid vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmg mid bias source vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.35 ad=10.88 as=10.88 pd=75.58 ps=75.58
* three 448 ohm units, twice R_S
xrs source vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 m=3 mult=3

* bias node filter, 2 pF keeps the replica's noise off the gates
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2

* gate feed, 2.29 kohm in ngspice against 2.3 pF, a corner near 30 MHz
* The LO kicks the gates' DC through Cgd as it starts. The kick decays with a time constant
* of about 5.3 ns, so about 15 % of it is left at 10 ns; 10 kohm took 22 ns and left
* 0.02 dB in the gain read at 10 to 20 ns.
xrg1 bias gate_p vss sky130_fd_pr__res_high_po w=1.41 l=8.72
xrg2 bias gate_n vss sky130_fd_pr__res_high_po w=1.41 l=8.72

* RF coupling, 2 pF against 0.24 pF of gate
xci1 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2
xci2 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2

* wire load estimates
cwire_gp gate_p vss 20f
cwire_gn gate_n vss 20f

.ends gm_bias
