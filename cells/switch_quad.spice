* switch_quad: NMOS commutating quad

.subckt switch_quad drain_p drain_n lo_p lo_n if_p if_n vss

* 80 um at L 0.25, sixteen fingers of 5 um. Wider than 60 um for a smaller overdrive, so a
* weak LO still switches it at ff, 85 C; past 100 um its drain capacitance costs more gain at
* 0 dBm than it gives at -6 dBm. At L 0.15 the output conductance of the conducting pair
* loaded the IF nodes through each LO crossing, most at hot.
xq1 if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
xq2 if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
xq3 if_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
xq4 if_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends switch_quad
