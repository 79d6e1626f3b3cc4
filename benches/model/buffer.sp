* IF buffer and follower on the grounded and the AC-coupled load, 1 V differential at the IF

vsup vdd 0 {vdd}
ibuf_grounded vdd ibias_grounded 25u
xbuf_grounded vdd 0 ibias_grounded in_p_grounded in_n_grounded out_grounded if_buffer
* IF load 1 kohm || 2 pF, to ground here and through 10 nF below
cload_grounded out_grounded 0 2p
rload_grounded out_grounded 0 1k
vinp_grounded in_p_grounded 0 dc 1.3 ac 0.5
vinn_grounded in_n_grounded 0 dc 1.3 ac -0.5

ibuf_ac vdd ibias_ac 25u
xbuf_ac vdd 0 ibias_ac in_p_ac in_n_ac out_ac if_buffer
cload_ac out_ac 0 2p
rload_ac out_ac return_ac 1k
ccouple_ac return_ac 0 10n
vinp_ac in_p_ac 0 dc 1.3 ac 0.5
vinn_ac in_n_ac 0 dc 1.3 ac -0.5

.control
let index = 0
while index < length(point_temperature)
  let temperature = point_temperature[index]
  option temp=$&temperature
  foreach load grounded ac
    alter ibuf_$load dc = point_buffer_bias[index]
    alter vinp_$load dc = point_if_cm[index]
    alter vinn_$load dc = point_if_cm[index]
  end

  ac lin 1 100meg 100meg
  foreach load grounded ac
    let buffer = mag(v(xbuf_{$load}.x))
    let chain = mag(v(out_{$load}))
    echo "p{$&index}_buffer_{$load} $&buffer" >> buffer.txt
    echo "p{$&index}_chain_{$load} $&chain" >> buffer.txt
  end
  destroy all
  let index = index + 1
end
.endc
