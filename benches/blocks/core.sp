rhizo-mixer core with ideal bias currents

.param lo_amp=0.158

* supply and bias at their tt values, held at every corner
vsup vdd 0 {vdd}
ibg vdd ibias_gm 71u
ibl vdd ibias_lo 51u

* core
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd 0 ibias_lo lo_cm lo_in_p lo_in_n lo_gate_p lo_gate_n lo_bias
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd 0 mixer_core
* buffer input, as rhizo/noise_model.py's BUFFER_INPUT_C
cbp if_p 0 0.67p
cbn if_n 0 0.67p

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
save v(if_p) v(if_n) v(gate_p) v(gate_n)
tran 2p 20n 0 5p

* single-bin DFT over 10 to 20 ns, which holds whole periods of 100 MHz and 2.5 GHz
linearize v(if_p) v(if_n) v(gate_p) v(gate_n)
let t = time
let inside = (t ge 10n) * (t lt 20n)
let ifd = (v(if_p) - v(if_n)) * inside
let rfd = (v(gate_p) - v(gate_n)) * inside
let if_cos = mean(ifd * cos(2 * pi * 100e6 * t))
let if_sin = mean(ifd * sin(2 * pi * 100e6 * t))
let rf_cos = mean(rfd * cos(2 * pi * 2.5e9 * t))
let rf_sin = mean(rfd * sin(2 * pi * 2.5e9 * t))
let core_gain = db(sqrt(if_cos^2 + if_sin^2) / sqrt(rf_cos^2 + rf_sin^2))
echo "core_gain_db = $&core_gain"
.endc
.end
