rhizo-mixer gain split along the chain
.include cells/rhizo_mixer.spice
vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer
vrfp rf_sp 0 sin(0 5m 2.5g)
vrfn rf_sn 0 sin(0 -5m 2.5g)
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25
vlop lo_sp 0 sin(0 0.158 2.4g)
vlon lo_sn 0 sin(0 -0.158 2.4g)
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25
rload if_out 0 1k
cload if_out 0 2p
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.if_p) v(xdut.xcore.drain_p) v(xdut.lo_cm) v(xdut.ibias_gm) v(xdut.xib.x) v(if_out) v(xdut.xib.fg) v(xdut.xib.gp)
save v(if_out) v(xdut.gate_p) v(xdut.gate_n) v(xdut.if_p) v(xdut.if_n) v(xdut.xib.x)
tran 2p 20n 0 5p
let ifout = v(if_out)
let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
let ifd = v(xdut.if_p) - v(xdut.if_n)
let xnode = v(xdut.xib.x)
wrdata chain.txt ifout rfdiff ifd xnode
.endc
.end
