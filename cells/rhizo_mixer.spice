* rhizo_mixer top level, wiring only

.subckt rhizo_mixer vdd vss rf_p rf_n lo_p lo_n if_out

* bias references
xbm vdd vss ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd vss ibias_gm threshold_reference

* signal path
xgb vdd vss ibias_gm lo_cm rf_p rf_n gate_p gate_n gm_bias
xgm gate_p gate_n drain_p drain_n vss gm_pair
xlb vdd vss ibias_lo lo_cm lo_p lo_n lo_gate_p lo_gate_n lo_bias
xsq drain_p drain_n lo_gate_p lo_gate_n if_p if_n vss switch_quad
xrl vdd if_p if_n rc_load
xib vdd vss ibias_buf if_p if_n if_out if_buffer

.ends rhizo_mixer
