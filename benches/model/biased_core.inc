* gm_bias, lo_bias and the core, fed at ibias_gm and ibias_lo
.subckt biased_core vdd ibias_gm ibias_lo lo_cm rf_p rf_n lo_in_p lo_in_n gate_p gate_n lo_p lo_n if_p if_n
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd 0 ibias_lo lo_cm lo_in_p lo_in_n lo_p lo_n lo_bias
xcore gate_p gate_n lo_p lo_n if_p if_n bleed_gate vdd 0 mixer_core
.ends biased_core
