rhizo-mixer core with ideal bias currents

.param lo_amp=0.158

* supply and bias
vsup vdd 0 {vdd}
ibg vdd ibias_gm 125u
ibl vdd ibias_lo 50u

* core
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n gm_bias
xlb vdd 0 ibias_lo lo_cm lo_in_p lo_in_n lo_gate_p lo_gate_n lo_bias
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n vdd 0 mixer_core
* buffer input estimate
cbp if_p 0 0.15p
cbn if_n 0 0.15p

* RF at -30 dBm and 0 dBm LO, 25 ohm a leg
vrfp rf_sp 0 sin(0 5m 2.5g)
vrfn rf_sn 0 sin(0 -5m 2.5g)
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25
vlop lo_sp 0 sin(0 {lo_amp} 2.4g)
vlon lo_sn 0 sin(0 {-lo_amp} 2.4g)
rlop lo_sp lo_in_p 25
rlon lo_sn lo_in_n 25

.control
op
print v(lo_cm) v(ibias_gm) v(xcore.drain_p) v(if_p) v(xgb.mid) v(xlb.level)
show m : vdsat vds id
save v(if_p) v(if_n) v(gate_p) v(gate_n) i(vsup) v(lo_gate_p) v(lo_gate_n) v(xcore.drain_p)
tran 2p 20n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(gate_p) - v(gate_n)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
let lod = v(lo_gate_p) - v(lo_gate_n)
let dp = v(xcore.drain_p)
wrdata core.txt ifd rfd isup lod dp
.endc
.end
