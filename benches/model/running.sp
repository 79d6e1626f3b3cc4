* The core with the LO running, in two copies
*
* In the switch copy, RF drives the gates and sources hold the IF ports at their DC, for the
* switching factor. In the port copy, the buffer loads the IF ports and a differential current
* at the IF drives them, for their impedance. The LO mixes the IF nodes with its harmonics, so
* that impedance is lower than the held quad's and depends on what loads the nodes at the
* harmonics too.
.include biased_core.inc

* -30 dBm RF and 0 dBm LO, open-circuit amplitudes a leg as in the mixer bench
.param rf_leg=0.005 lo_leg=0.158 f_rf=2.5e9 f_lo=2.4e9 f_if=1e8
* into each IF port, about the IF current of a -30 dBm RF
.param if_current=1e-5

vsup vdd 0 {vdd}

* bias currents, set for each point below
igm_switch vdd ibias_gm_switch 70u
ilo_switch vdd ibias_lo_switch 50u
xswitch vdd ibias_gm_switch ibias_lo_switch lo_cm_switch rf_p_switch rf_n_switch lo_in_p_switch lo_in_n_switch
+ gate_p_switch gate_n_switch lo_p_switch lo_n_switch if_p_switch if_n_switch biased_core
rrfp_switch rf_sp_switch rf_p_switch 25
rrfn_switch rf_sn_switch rf_n_switch 25
vlop_switch lo_sp_switch 0 sin(0 {lo_leg} {f_lo})
vlon_switch lo_sn_switch 0 sin(0 {-lo_leg} {f_lo})
rlop_switch lo_sp_switch lo_in_p_switch 25
rlon_switch lo_sn_switch lo_in_n_switch 25

igm_port vdd ibias_gm_port 70u
ilo_port vdd ibias_lo_port 50u
xport vdd ibias_gm_port ibias_lo_port lo_cm_port rf_p_port rf_n_port lo_in_p_port lo_in_n_port
+ gate_p_port gate_n_port lo_p_port lo_n_port if_p_port if_n_port biased_core
rrfp_port rf_sp_port rf_p_port 25
rrfn_port rf_sn_port rf_n_port 25
vlop_port lo_sp_port 0 sin(0 {lo_leg} {f_lo})
vlon_port lo_sn_port 0 sin(0 {-lo_leg} {f_lo})
rlop_port lo_sp_port lo_in_p_port 25
rlon_port lo_sn_port lo_in_n_port 25

vrfp_switch rf_sp_switch 0 sin(0 {rf_leg} {f_rf})
vrfn_switch rf_sn_switch 0 sin(0 {-rf_leg} {f_rf})
vholdp if_p_switch 0 1.3
vholdn if_n_switch 0 1.3

vrfp_port rf_sp_port 0 0
vrfn_port rf_sn_port 0 0
iifp_port 0 if_p_port sin(0 {if_current} {f_if})
iifn_port 0 if_n_port sin(0 {-if_current} {f_if})
xbuf_port vdd 0 ibias_port if_p_port if_n_port out_port if_buffer
ibuf_port vdd ibias_port 25u
rload_port out_port 0 1k
cload_port out_port 0 2p

.control
set wr_singlescale
set wr_vecnames
save i(vholdp) i(vholdn) v(gate_p_switch) v(gate_n_switch) v(if_p_port) v(if_n_port)

* settling, then a 10 ns window of whole periods of the IF, RF and LO
let index = 0
while index < length(point_temperature)
  let temperature = point_temperature[index]
  option temp=$&temperature
  foreach copy switch port
    alter igm_$copy dc = point_gm_bias[index]
    alter ilo_$copy dc = point_lo_bias[index]
  end
  alter ibuf_port dc = point_buffer_bias[index]
  alter vholdp dc = point_if_cm[index]
  alter vholdn dc = point_if_cm[index]

  tran 2p 13n 0 5p
  let idiff = i(vholdp) - i(vholdn)
  let gdiff = v(gate_p_switch) - v(gate_n_switch)
  let ifdiff = v(if_p_port) - v(if_n_port)
  wrdata running_{$&index}.txt idiff gdiff ifdiff
  destroy all
  let index = index + 1
end
.endc
