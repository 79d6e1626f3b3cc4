* if_buffer: differential-to-single-ended IF buffer with source follower

.subckt if_buffer vdd vss ibias if_p if_n if_out

* bias diode
* ibias is sourced into xmb, and the tail, the replica and the sink references mirror it.
* 45 um2 at L 1.5, so the mirrors add about 1% sigma to the tail and the references
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* input common-mode replica
* The replica pair device sits on a resistor that stands for the tail's Vds and one
* degeneration half, so the pair gates sit one pair Vgs above both at every corner.
* 1:1 copy of ibias for the replica stack
xmcm pcm ibias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 2.5 uA/um, leaves 0.38 V across xmcm at ss, -40 C, 1.62 V
xmpcd pcm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same as its diode
xmpco cm pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pair width / 28 at ibias, the pair's density, body at its source as in the pair
xmrp cm cm rsrc rsrc sky130_fd_pr__nfet_01v8 w=28.57 l=0.15 ad=8.29 as=8.29 pd=57.72 ps=57.72
* 13.8 kohm, 0.22 V for the tail's Vds and 28 x 190 ohm for a degeneration half, at 25 uA
xrt rsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=58.62

* input coupling
* 6 pF in six units, 6.5 times the gate side with the pair's Miller C
xcinp if_p gp sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=6 mult=6
xcinn if_n gn sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=6 mult=6
* 50 kohm, input high-pass near 0.5 MHz
xrbp cm gp vss sky130_fd_pr__res_high_po w=0.69 l=104.99
xrbn cm gn vss sky130_fd_pr__res_high_po w=0.69 l=104.99

* pair on a common tail
* 0.85 uA/um, near weak inversion: at L 0.15 its gm rises with the beta-multiplier current.
* Each device sits in an isolated p-well with its body at its source. With the body at
* vss, gmbs stepped by a quarter near Vbs = -0.29 V at ff, which put a bend in the gain.
xm1 y gp s1 s1 sky130_fd_pr__nfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 m=2 mult=2
xm2 x gn s2 s2 sky130_fd_pr__nfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 m=2 mult=2
* 190 ohm a side, 380 ohm between the sources, sets the linear range at ss, -40 C
xrdeg1 s1 tail vss sky130_fd_pr__res_high_po w=8 l=3.39
xrdeg2 s2 tail vss sky130_fd_pr__res_high_po w=8 l=3.39
* The tail is common, so its noise and the ibias noise it copies reach the pair in common
* mode only, where the mirror takes most of them out. It also holds the pair current when
* the IF common mode steps with a large signal. Two halves keep the layout symmetric.
* 28 x ibias each, 0.68 mA a side at tt, for the linear range at ss, -40 C
xmt1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=420 l=1.5 ad=121.8 as=121.8 pd=840.58 ps=840.58 m=2 mult=2
xmt2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=420 l=1.5 ad=121.8 as=121.8 pd=840.58 ps=840.58 m=2 mult=2

* mirror load and gain resistor
* 0.7 uA/um at L 0.15 keeps the mirror's Vsg low at ss, -40 C. Each device sits in its
* own n-well with its body at its source, which takes about 20 mV off its Vsg.
xmpy y y py py sky130_fd_pr__pfet_01v8 w=480 l=0.15 ad=139.2 as=139.2 pd=960.58 ps=960.58 m=2 mult=2
xmpx x y px px sky130_fd_pr__pfet_01v8 w=480 l=0.15 ad=139.2 as=139.2 pd=960.58 ps=960.58 m=2 mult=2
* 170 ohm, 0.12 V at tt. The degeneration halves the mirror's noise and raises its output
* resistance, and its drop comes out of the pair's swing at ss, -40 C.
xrsy vdd py vss sky130_fd_pr__res_high_po w=4 l=0.82
xrsx vdd px vss sky130_fd_pr__res_high_po w=4 l=0.82
* 1.7 kohm of generic poly. Its +890 ppm/K against the degeneration's +514 ppm/K makes
* the gain rise by about 0.2 dB from -40 to 85 C, which offsets part of the core's fall.
xrxy x y sky130_fd_pr__res_generic_po w=1 l=35.3

* follower gate replica
* The replica follower carries about 1/40 of the follower's grounded-load current into a
* scaled load, and its gate is pulled up by a resistor so it can reach within 0.1 V of vdd.
* 2.7 kohm, about 0.1 V drop at ss, -40 C, 1.62 V
xrg vdd fgr vss sky130_fd_pr__res_high_po w=1.41 l=10.51
* follower width / 32, body at its source as in the follower
xmfr fgr fgr fsr fsr sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.81 as=1.81 pd=13.08 ps=13.08
* 18.6 kohm, scaled load
xro fsr vss vss sky130_fd_pr__res_high_po w=1.41 l=79.51
* 50 kohm, with xcf a high-pass near 1.6 MHz
xrfb fgr fg vss sky130_fd_pr__res_high_po w=0.69 l=104.99

* follower
* 2 pF in two units, over 10 times the follower's input C
xcf x fg sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2 mult=2
* The follower sits in an isolated p-well with its body at its source.
* 10 uA/um with a grounded load, gm about 27 mS at tt
xmf vdd fg if_out if_out sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6

* push-pull sink
* The sink's gate is AC-coupled to py and s2, which both move against if_out, so the sink
* draws more current on the falling half of the output and 40 x ibias covers the
* AC-coupled load's peak at ss, -40 C.
* copy of ibias for the sink reference
xmpcs sd pcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.5 uA/um at L 0.5; the short sink keeps its gate C near 1 pF for the coupling below
xmsd sd sd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 50 kohm, gate bias with a corner near 0.5 MHz
xrsg sd sg vss sky130_fd_pr__res_high_po w=0.69 l=104.99
* 3 pF from py, 2 pF from s2; s2 also carries the pair's own signal, which adds gain
* at if_out without the mirror's noise
xcsy py sg sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=3 mult=3
xcss s2 sg sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2 mult=2
* 40 x ibias, 0.69 mA at ss, -40 C against the AC-coupled load's peak near 0.4 mA
xms if_out sg vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58

* estimated wire and plate loads
* The MIM bottom plates face the gates, so their substrate C loads that side.
cwx x vss 20f
cwfg fg vss 30f
cwgp gp vss 90f
cwgn gn vss 90f
cwsg sg vss 75f

.ends if_buffer
