* if_buffer: differential-to-single-ended IF buffer with source follower

.subckt if_buffer vdd vss ibias if_p if_n if_out

* bias diode
* ibias is sourced into xmb, and every tail and sink mirrors its gate.
* 22.5 um2 at L 1.5, so the mirrors add about 1% sigma to the tails and the sink
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* input common-mode replica
* The replica pair device sits on a resistor that stands for the tail's Vds, so the pair
* gates sit one pair Vgs above the tail margin at every corner.
* 1:1 copy of ibias for the replica stack
xmcm pcm ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 2.5 uA/um, leaves over 0.4 V across xmcm at 1.62 V
xmpcd pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as its diode
xmpco cm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair width / 14 at ibias, the pair's density, body at its source as in the pair
xmrp cm cm rsrc rsrc sky130_fd_pr__nfet_01v8 w=21.4 l=0.15 ad=6.21 as=6.21 pd=43.38 ps=43.38
* 10.8 kohm, 0.27 V at 25 uA for the tail's Vds
xrt rsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=45.66

* input coupling
* 2 pF in two units, at least five times the pair's gate C
xcinp if_p gp sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2 mult=2
xcinn if_n gn sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2 mult=2
* 50 kohm, input high-pass near 1.6 MHz
xrbp cm gp vss sky130_fd_pr__res_high_po w=0.69 l=104.99
xrbn cm gn vss sky130_fd_pr__res_high_po w=0.69 l=104.99

* pair with split tails
* 1.2 uA/um, near weak inversion: at L 0.15 its gm rises with the beta-multiplier current.
* Each device sits in an isolated p-well with its body at its source. With the body at
* vss, gmbs stepped by a quarter near Vbs = -0.29 V at ff, which put a bend in the gain.
xm1 y gp s1 s1 sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
xm2 x gn s2 s2 sky130_fd_pr__nfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
* 420 ohm between the sources, no DC across it, sets the linear range at ss, -40 C
xrdeg s1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=6.13
* 14 x ibias, 0.36 mA a side, for the linear range at ss, -40 C
xmt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=210 l=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58
xmt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=210 l=1.5 ad=60.9 as=60.9 pd=420.58 ps=420.58

* mirror load and gain resistor
* 1.8 uA/um at L 0.15 keeps X at 0.68 V at ss, -40 C. The output resistance at this
* length rises with temperature even as the bias rises, which adds to the gain's rise.
xmpy y y vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.15 ad=55.1 as=55.1 pd=380.58 ps=380.58
xmpx x y vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.15 ad=55.1 as=55.1 pd=380.58 ps=380.58
* 4 kohm, in parallel with about 1.7 kohm of mirror output resistance at tt
xrxy x y vss sky130_fd_pr__res_high_po w=1.41 l=16.17

* follower gate replica
* The replica follower carries 1/32 of the follower's grounded-load current into a scaled
* load, and its gate is pulled up by a resistor so it can reach within 0.1 V of vdd.
* 2.7 kohm, about 0.1 V drop at ss, -40 C, 1.62 V
xrg vdd fgr vss sky130_fd_pr__res_high_po w=1.41 l=10.51
* follower width / 32, body at its source as in the follower
xmfr fgr fgr fsr fsr sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
* 18.6 kohm, scaled load
xro fsr vss vss sky130_fd_pr__res_high_po w=1.41 l=79.51
* 50 kohm, with xcf a high-pass near 1.6 MHz
xrfb fgr fg vss sky130_fd_pr__res_high_po w=0.69 l=104.99

* follower and sink
* 2 pF in two units, over 10 times the follower's input C
xcf x fg sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2 mult=2
* The follower sits in an isolated p-well with its body at its source.
* 8 uA/um with a grounded load, gm about 22 mS at tt
xmf vdd fg if_out if_out sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6
* 32 x ibias, 0.57 mA at ss, -40 C sinks the AC-coupled load's peak at 0.26 V out
xms if_out ibias vss vss sky130_fd_pr__nfet_01v8 w=480 l=1.5 ad=139.2 as=139.2 pd=960.58 ps=960.58

* estimated wire and plate loads
* The MIM bottom plates face the gates, so their substrate C loads that side.
cwx x vss 20f
cwfg fg vss 30f
cwgp gp vss 30f
cwgn gn vss 30f

.ends if_buffer
