* gm_bias: replica stack for the gm pair, bleed gate, gate feed and RF coupling

.subckt gm_bias vdd vss ibias lo_cm rf_p rf_n gate_p gate_n bleed_gate

* input mirror, 4:9 for the quad's share and 4:3 for the bleed's
* The replica runs at a quarter of a gm side, so the weighted current of about 71 uA gives
* 0.85 mA a side, a quarter of it bled. The quad keeps the rest so that the 200 mVpp peak
* signal current stays near 0.8 of its current at ss, -40 C. L of 4 um for area, and 40 um
* fingers for a low Vdsat: xmkb sits under the bleed replica's Vsg, least at ff, 85 C, 1.62 V.
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4 mult=4
xmk pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=9 mult=9
xmkb bleed_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=3 mult=3

* PMOS mirror 1:1, 32 fingers of w=24 l=3 at 5 uA
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=32 mult=32
xmpo bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=32 mult=32

* bleed replica diode, a quarter of one side's bleed: one 6 um finger on one 9.8 kohm unit
* Its gate-drain tie is the loop that sets bleed_gate, and its Vsd (its own Vsg) sits near
* the core bleed's at tt. Each bleed PMOS has its own n-well at its source: with the body
* at vdd the replica's Vsg at ss, -40 C left its sink below saturation.
xrbr vdd bsr vdd sky130_fd_pr__res_high_po w=1.41 l=42.3
xmbr bleed_gate bleed_gate bsr bsr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 pF to vdd keeps supply steps and the diode's noise off bleed_gate
xcbg vdd bleed_gate sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* replica at 1/4 of one gm side, diode taken from the top
* so the replica gm device sees the pair's Vds. xmq carries the quad's quarter at the
* quad's density; the bleed copy adds the bleed's quarter at mid, so xmg carries a quarter
* of the whole gm side. Six fingers of the pair's 6.25 um, so its narrow-width current matches.
xmq bias lo_cm mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrbc vdd bsc vdd sky130_fd_pr__res_high_po w=1.41 l=42.3
xmbc mid bleed_gate bsc bsc sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmg mid bias source vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=6 mult=6
* three 448 ohm units, four times R_S
xrs source vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 m=3 mult=3

* bias node filter, 2 pF keeps the replica's noise off the gates
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=2 mult=2

* gate feed, two 2.29 kohm units, 1.15 kohm against 4.6 pF, a corner near 30 MHz
* The LO kicks the gates' DC through Cgd as it starts. The kick decays with a time constant
* of about 5.3 ns, so about 15 % of it is left at 10 ns; 10 kohm took 22 ns and left
* 0.02 dB in the gain read at 10 to 20 ns.
xrg1 bias gate_p vss sky130_fd_pr__res_high_po w=1.41 l=8.72 m=2 mult=2
xrg2 bias gate_n vss sky130_fd_pr__res_high_po w=1.41 l=8.72 m=2 mult=2

* RF coupling, 4 pF against 0.48 pF of gate
xci1 rf_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=4 mult=4
xci2 rf_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 m=4 mult=4

* wire load estimates
cwire_gp gate_p vss 20f
cwire_gn gate_n vss 20f

.ends gm_bias
