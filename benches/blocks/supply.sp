Supply current block by block, operating point with the grounded load

.include cells/beta_multiplier.spice
.include cells/threshold_reference.spice
.include cells/gm_bias.spice
.include cells/lo_bias.spice
.include cells/mixer_core.spice
.include cells/if_buffer.spice

* one supply source a block, each at vdd
vsup_bm vdd_bm 0 {vdd}
vsup_tr vdd_tr 0 {vdd}
vsup_gb vdd_gb 0 {vdd}
vsup_lb vdd_lb 0 {vdd}
vsup_core vdd_core 0 {vdd}
vsup_ib vdd_ib 0 {vdd}

* the top level's wiring, RF and LO inputs at zero through 25 ohm a leg
xbm vdd_bm 0 ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd_tr 0 ibias_gm threshold_reference
xgb vdd_gb 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd_lb 0 ibias_lo lo_cm lo_p lo_n lo_gate_p lo_gate_n lo_bias
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd_core 0 mixer_core
xib vdd_ib 0 ibias_buf if_p if_n if_out if_buffer
rrf_p rf_p 0 25
rrf_n rf_n 0 25
rlo_p lo_p 0 25
rlo_n lo_n 0 25
rload if_out 0 1k

.nodeset v(xbm.vn)=0.7 v(xbm.vp)={vdd-1.1} v(xtr.vr)=0.7 v(xtr.vp)={vdd-1.1}

.control
op
let references_ma = -(i(vsup_bm) + i(vsup_tr)) * 1e3
let gm_bias_ma = -i(vsup_gb) * 1e3
let lo_bias_ma = -i(vsup_lb) * 1e3
let core_ma = -i(vsup_core) * 1e3
let buffer_ma = -i(vsup_ib) * 1e3
let load_ma = v(if_out) / 1k * 1e3
let buffer_own_ma = buffer_ma - load_ma
let total_ma = references_ma + gm_bias_ma + lo_bias_ma + core_ma + buffer_ma
let gm_side_ma = abs(@m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]) * 1e3
let bleed_side_ma = abs(@m.xcore.xbl.xmb1.msky130_fd_pr__pfet_01v8[id]) * 1e3
let follower_sink_ma = @m.xib.xms.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "references_ma = $&references_ma"
echo "gm_bias_ma = $&gm_bias_ma"
echo "lo_bias_ma = $&lo_bias_ma"
echo "core_ma = $&core_ma"
echo "buffer_ma = $&buffer_ma"
echo "load_ma = $&load_ma"
echo "buffer_own_ma = $&buffer_own_ma"
echo "total_ma = $&total_ma"
echo "gm_side_ma = $&gm_side_ma"
echo "bleed_side_ma = $&bleed_side_ma"
echo "follower_sink_ma = $&follower_sink_ma"
.endc
.end
