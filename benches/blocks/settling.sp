rhizo-mixer gain and DC levels over a long run
.include cells/rhizo_mixer.spice

* the spread bench's stimulus at one temperature (set with --at temp=...), on one load
.param coupled=0 stop=500n

vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

* -30 dBm RF and 0 dBm LO; settle_assist=0 leaves the couplings to settle alone
.include benches/stimulus.inc
.csparam coupled={coupled}

.tran 2p {stop} 0 5p

.control
set wr_singlescale
set wr_vecnames
if coupled > 0.5
  alter rground 1e12
  alter rcouple 1k
end
save v(if_out) v(xdut.gate_p) v(xdut.gate_n) v(xdut.if_p) v(xdut.if_n) v(xdut.lo_gate_p) v(xdut.lo_gate_n)
save v(xdut.xib.gp) v(xdut.xib.gn) v(xdut.xib.x) v(xdut.xib.y) v(xdut.xib.fg) v(xdut.xib.cm) v(xdut.xib.fgr)
save v(xdut.ibias_gm) v(xdut.ibias_buf) v(xdut.ibias_lo) v(xdut.lo_cm)
run
let ifout = v(if_out)
let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
let gate_cm = (v(xdut.gate_p) + v(xdut.gate_n)) / 2
let if_diff = v(xdut.if_p) - v(xdut.if_n)
let if_cm = (v(xdut.if_p) + v(xdut.if_n)) / 2
let lo_diff = v(xdut.lo_gate_p) - v(xdut.lo_gate_n)
let lo_gate_cm = (v(xdut.lo_gate_p) + v(xdut.lo_gate_n)) / 2
let input_diff = v(xdut.xib.gp) - v(xdut.xib.gn)
let input_cm = (v(xdut.xib.gp) + v(xdut.xib.gn)) / 2
let x = v(xdut.xib.x)
let y = v(xdut.xib.y)
let fg = v(xdut.xib.fg)
let cm = v(xdut.xib.cm)
let fgr = v(xdut.xib.fgr)
let ibias_gm = v(xdut.ibias_gm)
let ibias_buf = v(xdut.ibias_buf)
let ibias_lo = v(xdut.ibias_lo)
let lo_cm = v(xdut.lo_cm)
wrdata settling.txt ifout rfdiff gate_cm if_diff if_cm lo_diff lo_gate_cm input_diff input_cm x y fg cm fgr ibias_gm ibias_buf ibias_lo lo_cm
.endc
.end
