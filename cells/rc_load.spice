* rc_load: IF load resistors and LO-rejection capacitors

.subckt rc_load vdd if_p if_n

* 1.07 kohm, I_D*R_L of 0.46 V at tt, 0.51 V at ff, 1.62 V, 85 C
xrl1 vdd if_p vdd sky130_fd_pr__res_high_po w=5.73 l=17.6
xrl2 vdd if_n vdd sky130_fd_pr__res_high_po w=5.73 l=17.6

* 0.2 pF against LO and RF feedthrough; with the quad and buffer loading the IF pole
* is near 250 MHz at tt
xcl1 if_p vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl2 if_n vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rc_load
