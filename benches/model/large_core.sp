* The core in large signal, with if_buffer as its load
.include biased_core.inc

.param gm_current=70u lo_current=50u buffer_current=25u
* open-circuit amplitudes a leg behind 25 ohm; the RF level is set in the loop below
.param rf_leg=0.005 lo_leg=0.158 f_rf=2.5e9 f_lo=2.4e9
.csparam f_rf={f_rf}

vsup vdd 0 {vdd}
ibg vdd ibias_gm {gm_current}
ibl vdd ibias_lo {lo_current}
ibb vdd ibias_buffer {buffer_current}
xstage vdd ibias_gm ibias_lo lo_cm rf_p rf_n lo_in_p lo_in_n gate_p gate_n lo_gate_p lo_gate_n if_p if_n biased_core
xib vdd 0 ibias_buffer if_p if_n if_out if_buffer
rload if_out 0 1k
cload if_out 0 2p

vrfp rf_sp 0 dc 0 ac 0.5 sin(0 {rf_leg} {f_rf})
vrfn rf_sn 0 dc 0 ac -0.5 sin(0 {-rf_leg} {f_rf})
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25
vlop lo_sp 0 sin(0 {lo_leg} {f_lo})
vlon lo_sn 0 sin(0 {-lo_leg} {f_lo})
rlop lo_sp lo_in_p 25
rlon lo_sn lo_in_n 25

.control
set wr_singlescale
set wr_vecnames

* IF common mode, and the source-to-gate ratio at the RF
op
let if_cm = (v(if_p) + v(if_n)) / 2
echo "if_cm $&if_cm" > core_levels.txt
ac lin 1 $&f_rf $&f_rf
let gate_ratio = mag(v(gate_p) - v(gate_n))
echo "gate_ratio $&gate_ratio" >> core_levels.txt
destroy all

save v(if_p) v(if_n) v(gate_p) v(gate_n)
let index = 0
while index < length(point_rf_leg)
  let leg = point_rf_leg[index]
  alter @vrfp[sin] = [ 0 $&leg $&f_rf ]
  alter @vrfn[sin] = [ 0 -$&leg $&f_rf ]
  tran 2p 15n 4n 5p
  let ifd = v(if_p) - v(if_n)
  let gated = v(gate_p) - v(gate_n)
  wrdata core_{$&index}.txt ifd gated
  destroy all
  let index = index + 1
end
.endc
