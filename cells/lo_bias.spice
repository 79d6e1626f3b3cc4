* lo_bias: LO common mode from a quad replica, LO coupling

.subckt lo_bias vdd vss ibias lo_cm lo_in_p lo_in_n lo_p lo_n

* quad device at the quad's length and near its density (50 uA in 10.67 um, 0.32 mA in 80 um at the operating point)
xmq ibias ibias level vss sky130_fd_pr__nfet_01v8 w=10.67 l=0.25 ad=3.09 as=3.09 pd=21.92 ps=21.92
* level for the R_S drop plus the gm Vds (0.35 V at ss, -40 C, 0.42 V at tt), about 9.0 kohm at 50 uA
xrl level vss vss sky130_fd_pr__res_high_po w=1.41 l=38
* common-mode filter, 1 kohm and 2 pF in two units, carries no DC
xrcm ibias lo_cm vss sky130_fd_pr__res_high_po w=1.41 l=4
xcf lo_cm vss sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63 m=2 mult=2

* LO feed, about 5.8 kohm against 2 pF in two units
xrf1 lo_cm lo_p vss sky130_fd_pr__res_high_po w=1.41 l=24
xrf2 lo_cm lo_n vss sky130_fd_pr__res_high_po w=1.41 l=24
xcc1 lo_in_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63 m=2 mult=2
xcc2 lo_in_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63 m=2 mult=2

.ends lo_bias
