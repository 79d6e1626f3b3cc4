* gm_pair: pseudo-differential degenerated transconductor

.subckt gm_pair gate_p gate_n drain_p drain_n vss

* gm devices, 0.85 mA a side at tt (5.7 uA/um), 24 fingers of 6.25 um; a quarter of it
* is bled.
* L 0.35 keeps gm's temperature ratio the same at every corner. Written as the drawn fingers,
* because a 6.25 um finger carries about 7 % less per um than a wide device at ss, -40 C.
xm1 drain_p gate_p source_p vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=24 mult=24
xm2 drain_n gate_n source_n vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.35 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 m=24 mult=24

* degeneration, twelve 448 ohm units each side, 37 ohm, gm*R_S about 0.44 (0.54 with gmbs)
xrs1 source_p vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 mult=12 m=12
xrs2 source_n vss vss sky130_fd_pr__res_high_po w=5.73 l=6.63 mult=12 m=12

.ends gm_pair
