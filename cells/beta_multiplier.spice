* beta_multiplier: rising bias current, about 1/(mu*R^2)

.subckt beta_multiplier vdd vss i_gm i_buffer i_lo

* NMOS pair 1:4, L as the gm pair's so that both share their temperature behaviour
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 vp vn src vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* core resistor, 4 kohm for about 20 uA at tt
xr src vss vss sky130_fd_pr__res_high_po w=1 l=11

* PMOS mirror 1:1, diode on the resistor branch
* finger w=4 l=0.5 at 5 uA, Vsg 1.2 V at ss, -40 C
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* outputs, 5 uA a finger at tt: gm 60 uA, buffer 25 uA, LO 50 uA
* gm takes 12 fingers against the falling current's 2, the weighting that
* gave the least spread at tt, ss and ff from the weighting bench
xmo_gm i_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
xmo_buf i_buffer vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5
xmo_lo i_lo vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10

* start-up: weak pull-up against a sense device on vn
* three long PMOS in series keep the pull-up under 0.3 uA at ff, 85 C, 1.98 V
xsu_p1 su_a vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_p2 su_b vss su_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_p3 su_s vss su_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, minimum-size copy of xmn1; pulls su_s low once vn passes a threshold
xsu_sn su_s vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector, pulls the PMOS gates low while su_s is high
xsu_in vp su_s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends beta_multiplier
