* rhizo-mixer model: the IF buffer alone on its grounded load, its gain and own noise at the IF
* parameters: buffer_current (A), input_cm (V)

* Ideal sources drive the inputs because the core's noise is taken at the IF ports with
* R_L in it, and a source resistor here would count R_L twice.
vsup vdd 0 {vdd}
ibb vdd ibias_buffer {buffer_current}
vinp in_p 0 dc {input_cm} ac 0.5
vinn in_n 0 dc {input_cm} ac -0.5
xib vdd 0 ibias_buffer in_p in_n if_out if_buffer
rload if_out 0 1k
cload if_out 0 2p

.control
op
ac lin 1 100meg 100meg
let gain = mag(v(if_out) / (v(in_p) - v(in_n)))
echo "gain $&gain" > buffer_noise.txt
noise v(if_out) vinp lin 1 100meg 100meg 1
let own = onoise_spectrum
echo "onoise_own $&own" >> buffer_noise.txt
.endc
