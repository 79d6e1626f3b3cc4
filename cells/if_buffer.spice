* if_buffer: differential-to-single-ended IF buffer with source follower

.subckt if_buffer vdd vss ibias if_p if_n if_out

* bias diode
* ibias is sourced into xmb, and every tail and sink mirrors its gate.
* 5 uA/um at L 0.5 um for mirror accuracy
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input common-mode replica
* The replica pair device sits on a resistor that stands for the tail's Vds, so the pair
* gates sit one pair Vgs above the tail margin at every corner.
* 1:1 copy of ibias for the replica stack
xmcm pcm ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2.5 uA/um, leaves over 0.4 V across xmcm at 1.62 V
xmpcd pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as its diode
xmpco cm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair width / 8 at ibias, the pair's density
xmrp cm cm rsrc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10.8 kohm, 0.27 V at 25 uA for the tail's Vds
xrt rsrc vss vss sky130_fd_pr__res_high_po w=1 l=32.06

* input coupling
* 2 pF, about 40 times the pair's gate C
xcinp if_p gp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcinn if_n gn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 50 kohm, input high-pass near 1.6 MHz
xrbp cm gp vss sky130_fd_pr__res_high_po w=1 l=152.68
xrbn cm gn vss sky130_fd_pr__res_high_po w=1 l=152.68

* pair with split tails
* 2.5 uA/um, moderate inversion for gm at 0.2 mA
xm1 y gp s1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm2 x gn s2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 700 ohm between the sources, no DC across it
xrdeg s1 s2 vss sky130_fd_pr__res_high_po w=2 l=3.07
* 8 x ibias, 0.2 mA a side
xmt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load and gain resistor
* 0.7 uA/um at L 0.15 um keeps Vsg near 0.92 V at ss, -40 C, so X stays at 0.7 V
xmpy y y vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6
xmpx x y vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6
* 4 kohm, twice the plan's value because the mirror's output conductance shunts X
xrxy x y vss sky130_fd_pr__res_high_po w=2 l=23.38

* follower gate replica
* The replica follower carries 1/32 of the follower's grounded-load current into a scaled
* load, and its gate is pulled up by a resistor so it can reach within 0.1 V of vdd.
* 2.7 kohm, about 0.1 V drop at ss, -40 C, 1.62 V
xrg vdd fgr vss sky130_fd_pr__res_high_po w=1 l=7.14
* follower width / 32, body at its source as in the follower
xmfr fgr fgr fsr fsr sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
* 18.6 kohm, scaled load
xro fsr vss vss sky130_fd_pr__res_high_po w=1 l=56.06
* 50 kohm, with xcf a high-pass near 1.6 MHz
xrfb fgr fg vss sky130_fd_pr__res_high_po w=1 l=152.68

* follower and sink
* 2 pF, over 10 times the follower's input C
xcf x fg sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* The follower sits in an isolated p-well with its body at its source.
* 8 uA/um with a grounded load, gm about 22 mS at tt
xmf vdd fg if_out if_out sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6
* 24 x ibias, 0.6 mA sinks the 0.32 mA load peak of an AC-coupled load
xms if_out ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6

* estimated wire and plate loads
* The MIM bottom plates face the gates, so their substrate C loads that side.
cwx x vss 20f
cwfg fg vss 30f
cwgp gp vss 30f
cwgn gn vss 30f

.ends if_buffer
