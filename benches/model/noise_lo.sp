* rhizo-mixer model: the LO at the quad gates of a running core, for the held phases of the noise estimate
* parameters: gm_current, lo_current (A), lo_leg (V, open-circuit a leg), buffer_input_c (F)

vsup vdd 0 {vdd}
igb vdd ibias_gm {gm_current}
ilb vdd ibias_lo {lo_current}
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd 0 ibias_lo lo_cm lo_in_p lo_in_n lo_gate_p lo_gate_n lo_bias
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd 0 mixer_core
cbp if_p 0 {buffer_input_c}
cbn if_n 0 {buffer_input_c}

* RF source at rest, LO at 2.4 GHz, 25 ohm a leg
rrfp rf_p 0 25
rrfn rf_n 0 25
vlop lo_sp 0 sin(0 {lo_leg} 2.4g)
vlon lo_sn 0 sin(0 {-lo_leg} 2.4g)
rlop lo_sp lo_in_p 25
rlon lo_sn lo_in_n 25

.control
set wr_singlescale
set wr_vecnames
save v(lo_gate_p) v(lo_gate_n)
tran 2p 20n 0 5p
let lodiff = v(lo_gate_p) - v(lo_gate_n)
wrdata noise_lo.txt lodiff
.endc
