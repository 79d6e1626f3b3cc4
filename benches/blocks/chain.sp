rhizo-mixer gain split along the chain
.include cells/rhizo_mixer.spice
vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

* -30 dBm RF, 0 dBm LO, grounded load
.include benches/stimulus.inc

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
