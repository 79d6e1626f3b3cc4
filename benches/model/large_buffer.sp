* if_buffer in large signal on the grounded and the AC-coupled load

.param buffer_current=25u input_cm=1.3 input_leg=0.01 f_if=1e8
.csparam input_cm={input_cm}
.csparam f_if={f_if}

vsup vdd 0 {vdd}
ibg vdd ibias_grounded {buffer_current}
iba vdd ibias_ac {buffer_current}
vinp in_p 0 dc {input_cm} sin({input_cm} {input_leg} {f_if})
vinn in_n 0 dc {input_cm} sin({input_cm} {-input_leg} {f_if})

* 1 kohm || 2 pF, returned to ground or through 10 nF
xbg vdd 0 ibias_grounded in_p in_n out_grounded if_buffer
rlg out_grounded 0 1k
clg out_grounded 0 2p
xba vdd 0 ibias_ac in_p in_n out_ac if_buffer
cla out_ac 0 2p
rla out_ac return_ac 1k
cca return_ac 0 10n

.control
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(out_grounded) v(out_ac)

* input amplitudes a leg, half the differential amplitude
let index = 0
while index < length(point_input_leg)
  let leg = point_input_leg[index]
  alter @vinp[sin] = [ $&input_cm $&leg $&f_if ]
  alter @vinn[sin] = [ $&input_cm -$&leg $&f_if ]
  tran 10p 15n 4n 20p
  let ind = v(in_p) - v(in_n)
  let out_grounded = v(out_grounded)
  let out_ac = v(out_ac)
  wrdata buffer_{$&index}.txt ind out_grounded out_ac
  destroy all
  let index = index + 1
end
.endc
