* switch_quad: NMOS commutating quad

.subckt switch_quad drain_p drain_n lo_p lo_n if_p if_n vss

* 60 um at L 0.25, twelve fingers of 5 um. At L 0.15 the output conductance of the
* conducting pair loaded the IF nodes through each LO crossing, most at hot.
xq1 if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq2 if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq3 if_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xq4 if_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends switch_quad
