* rhizo_mixer top level, wiring only

.subckt rhizo_mixer vdd vss rf_p rf_n lo_p lo_n if_out

* bias references
xbm vdd vss ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd vss ibias_gm threshold_reference

* signal path
xgb vdd vss ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd vss ibias_lo lo_cm lo_p lo_n lo_gate_p lo_gate_n lo_bias
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd vss mixer_core
xib vdd vss ibias_buf if_p if_n if_out if_buffer

.ends rhizo_mixer
