* threshold_reference: falling bias current, Vgs/R

.subckt threshold_reference vdd vss i_gm

* R, 74 kohm in the narrowest strip (the least capacitance at vr), 10 uA at tt
xr vr vss vss sky130_fd_pr__res_high_po w=0.35 l=73.5

* M1 compares its Vgs with the drop on R, low density for a steeper Vgs slope
xm1 vb vr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* common-source M2, two 5 uA fingers
xm2 vp vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* PMOS mirror 1:1:1, finger w=4 l=0.5 at 5 uA, Vsg 1.2 V at ss, -40 C
* Longer fingers would match better but lower the pole at vp: w=8 l=1 left
* 40 deg of margin at ss, -40 C, 1.98 V.
xmpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmpr vr vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmpl vb vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* 5 pF at the high-impedance node vb, the dominant pole (margin 58 deg or more)
xcc vb vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 mult=4

* output, one 5 uA finger
xmo_gm i_gm vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: weak pull-up against a sense device on vr
* three long PMOS in series keep the pull-up under 0.3 uA at ff, 85 C, 1.98 V
xsu_p1 su_a vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_p2 su_b vss su_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_p3 su_s vss su_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, small gate on vr; pulls su_s low once vr passes a threshold
xsu_sn su_s vr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector, charges M2's gate and its 5 pF while su_s is high
xsu_in vdd su_s vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends threshold_reference
