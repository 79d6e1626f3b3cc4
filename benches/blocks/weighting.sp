rhizo-mixer gain against temperature and gm bias current
.include cells/rhizo_mixer.spice
.param ibias=75u

vsup vdd 0 {vdd}

* The top level with the gm bias taken from the bench, so the gain's own
* temperature slope and its sensitivity to the bias current can be read
xbm vdd 0 spare_gm ibias_buf ibias_lo beta_multiplier
xtr vdd 0 spare_gm threshold_reference
rspare spare_gm 0 5k
igm vdd ibias_gm {ibias}
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd 0 ibias_lo lo_cm lo_p lo_n lo_gate_p lo_gate_n lo_bias
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd 0 mixer_core
xib vdd 0 ibias_buf if_p if_n if_out if_buffer

* -30 dBm RF and 0 dBm LO, 25 ohm a leg
vrfp rf_sp 0 sin(0 5m 2.5g)
vrfn rf_sn 0 sin(0 -5m 2.5g)
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25
vlop lo_sp 0 sin(0 0.158 2.4g)
vlon lo_sn 0 sin(0 -0.158 2.4g)
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

* IF load 1 kohm || 2 pF, returned to ground or through 10 nF
cload if_out 0 2p
rground if_out 0 1k
rcouple if_out load_return 1e12
ccouple load_return 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(if_out) v(gate_p) v(gate_n)
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  foreach temperature -40 27 85
    option temp=$temperature
    foreach current 50u 75u 100u 125u 150u
      alter igm dc = $current
      tran 2p 20n 0 5p
      let ifout = v(if_out)
      let rfdiff = v(gate_p) - v(gate_n)
      wrdata weight_{$load}_{$temperature}_{$current}.txt ifout rfdiff
      destroy all
    end
  end
end
.endc
.end
