* rc_load: IF load resistors and LO-rejection capacitors

.subckt rc_load vdd if_p if_n

* 800 ohm, I_D*R_L of 0.35 V at tt, rising at hot and with low-resistance passives
xrl1 vdd if_p vdd sky130_fd_pr__res_high_po w=5.73 l=13.8
xrl2 vdd if_n vdd sky130_fd_pr__res_high_po w=5.73 l=13.8

* 0.2 pF, IF pole near 400 MHz with the quad and buffer loading
xcl1 if_p vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl2 if_n vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rc_load
