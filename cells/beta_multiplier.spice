* beta_multiplier: rising bias current, about 1/(mu*R^2)

.subckt beta_multiplier vdd vss i_gm i_buffer i_lo

* NMOS pair 1:32, 150 mV across R at tt
* M1 sits in moderate inversion: the drop stays large while the loop passes on
* only about half of the PMOS mirror's ratio error. At L of 0.35 um or more the
* kit's temperature behaviour is the same at every corner.
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2 vp vn src vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=32 mult=32

* core resistor, 7.4 kohm for about 20 uA at tt
xr src vss vss sky130_fd_pr__res_high_po w=5.73 l=130

* PMOS mirror 1:1, diode on the resistor branch
* finger w=32 l=4 at 5 uA: Vsg about 1.27 V at ss, -40 C, and the area that
* the loop's mirror and the outputs need for matching
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4

* outputs, 5 uA a finger at tt: gm 65 uA, buffer 25 uA, LO 50 uA
* gm takes 13 fingers against the falling current's 1, near 71 uA in all; the worst
* spread is about the same with no falling finger (weighting derived in the datasheet)
xmo_gm i_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=13 mult=13
xmo_buf i_buffer vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=5 mult=5
xmo_lo i_lo vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=10 mult=10

* start-up: weak pull-up against a sense device on vn
* three long PMOS in series keep the pull-up under 0.3 uA at ff, 85 C, 1.98 V
xsu_p1 su_a vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_p2 su_b vss su_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_p3 su_s vss su_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, small gate on vn; pulls su_s low once vn passes a threshold
xsu_sn su_s vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector, pulls the PMOS gates low while su_s is high
xsu_in vp su_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends beta_multiplier
