* rc_load: IF load resistors and LO-rejection capacitors

.subckt rc_load vdd if_p if_n

* two 1.07 kohm units, 535 ohm, so the doubled Gm leaves the gain where the 200 mVpp row allows;
* I_D*R_L of 0.34 V at tt with a quarter of the gm current bled
xrl1 vdd if_p vdd sky130_fd_pr__res_high_po w=5.73 l=17.6 mult=2 m=2
xrl2 vdd if_n vdd sky130_fd_pr__res_high_po w=5.73 l=17.6 mult=2 m=2

* 0.4 pF against LO and RF feedthrough, twice for half R_L; with the quad and buffer
* loading the IF pole is near 250 MHz at tt
xcl1 if_p vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=2 m=2
xcl2 if_n vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=2 m=2

.ends rc_load
