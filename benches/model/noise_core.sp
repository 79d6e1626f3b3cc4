* rhizo-mixer model: the core with its quad held at phases of the LO, .noise for the DSB estimate
* parameters: gm_current, lo_current (A), lo_amplitude (V, differential at the gates), buffer_input_c (F),
* phase_steps (held phases from 0 to pi)

.csparam lo_amplitude={lo_amplitude} phase_steps={phase_steps}

vsup vdd 0 {vdd}
igb vdd ibias_gm {gm_current}
ilb vdd ibias_lo {lo_current}
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n bleed_gate gm_bias
xlb vdd 0 ibias_lo lo_cm 0 0 lo_idle_p lo_idle_n lo_bias
vholdp lo_gate_p lo_cm 0
vholdn lo_gate_n lo_cm 0
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd 0 mixer_core
cbp if_p 0 {buffer_input_c}
cbn if_n 0 {buffer_input_c}

* 50 ohm differential source
vinp src_p 0 dc 0 ac 0.5
vinn src_n 0 dc 0 ac -0.5
rsrcp src_p rf_p 25
rsrcn src_n rf_n 25

* test current into the IF ports, for their impedance
iport if_n if_p dc 0 ac 0

.control
set filetype=ascii
echo "phase_steps $&phase_steps" > noise_levels.txt

* held phases, gates at lo_cm plus and minus half the LO's differential value at theta
let step = 0
while step <= phase_steps
  set index = "$&step"
  let theta = pi * step / phase_steps
  let hold = lo_amplitude * cos(theta) / 2
  let hold_n = -hold
  alter vholdp dc = $&hold
  alter vholdn dc = $&hold_n
  op
  let temperature = @rsrcp[temp]
  let if_cm = (v(if_p) + v(if_n)) / 2
  echo "theta_{$index} $&theta" >> noise_levels.txt
  echo "temperature_{$index} $&temperature" >> noise_levels.txt
  echo "if_cm_{$index} $&if_cm" >> noise_levels.txt

  * gate ratio and the IF ports' open voltage, source driven at the RF
  ac lin 1 2.5g 2.5g
  let gate_ratio = mag(v(gate_p) - v(gate_n))
  let open = v(if_p) - v(if_n)
  let open_re = real(open)
  let open_im = imag(open)
  echo "gate_ratio_{$index} $&gate_ratio" >> noise_levels.txt
  echo "open_re_{$index} $&open_re" >> noise_levels.txt
  echo "open_im_{$index} $&open_im" >> noise_levels.txt

  * IF port impedance at the RF, 1 A into the ports with the source off
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter iport acmag = 1
  ac lin 1 2.5g 2.5g
  let port = v(if_p) - v(if_n)
  let port_re = real(port)
  let port_im = imag(port)
  echo "port_re_{$index} $&port_re" >> noise_levels.txt
  echo "port_im_{$index} $&port_im" >> noise_levels.txt
  alter vinp acmag = 0.5
  alter vinn acmag = -0.5
  alter iport acmag = 0

  * every device's noise across the IF ports, at the RF and at the IF
  noise v(if_p, if_n) vinp lin 1 2.5g 2.5g 1
  write noise_rf_{$index}.raw
  noise v(if_p, if_n) vinp lin 1 100meg 100meg 1
  write noise_if_{$index}.raw
  destroy all
  let step = step + 1
end
.endc
