rhizo-mixer double-sideband noise figure, an estimate from .noise over held LO phases
.include cells/rhizo_mixer.spice

.param f_if=100meg
* held LO phases from 0 to pi; the post step checks the average against half as many
.param phase_steps=16

vsup vdd 0 {vdd}

* The top level with its quad gates held at one LO phase at a time. ngspice has no
* periodic noise analysis, so .noise runs at each held phase and the post step averages.
xbm vdd 0 ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd 0 ibias_gm threshold_reference
xgb vdd 0 ibias_gm lo_cm source_p source_n gate_p gate_n bleed_gate gm_bias
xlb vdd 0 ibias_lo lo_cm 0 0 lo_idle_p lo_idle_n lo_bias
vholdp lo_gate_p lo_cm 0
vholdn lo_gate_n lo_cm 0
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n bleed_gate vdd 0 mixer_core
xib vdd 0 ibias_buf if_p if_n held_out if_buffer
rheld held_out 0 1k
cheld held_out 0 2p

* 50 ohm differential source
vinp src_p 0 dc 0 ac 0.5
vinn src_n 0 dc 0 ac -0.5
rsrcp src_p source_p 25
rsrcn src_n source_n 25

* test current into the IF ports, for their impedance
iport if_n if_p dc 0 ac 0

* the running mixer on the grounded load, for the conversion gain and the LO amplitude at the quad gates
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer
.include benches/stimulus.inc
.csparam f_rf={f_rf} f_lo={f_lo} f_if={f_if} phase_steps={phase_steps}

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* running mixer
save v(if_out) v(xdut.gate_p) v(xdut.gate_n) v(xdut.lo_gate_p) v(xdut.lo_gate_n)
tran 2p 20n 0 5p
let ifout = v(if_out)
let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
let lodiff = v(xdut.lo_gate_p) - v(xdut.lo_gate_n)
wrdata conversion.txt ifout rfdiff lodiff

* LO amplitude at the quad gates, a single-bin DFT over 10 to 20 ns (points 5000 to 9999 of the 2 ps grid)
linearize lodiff
let window = lodiff[5000,9999]
let instants = time[5000,9999]
let in_phase = mean(window * cos(2 * pi * f_lo * instants))
let quadrature = mean(window * sin(2 * pi * f_lo * instants))
let lo_amplitude = 2 * sqrt(in_phase^2 + quadrature^2)
echo "lo_gate_amplitude $&lo_amplitude" > noise_levels.txt
echo "phase_steps $&phase_steps" >> noise_levels.txt
set lo_amplitude = "$&lo_amplitude"

* The transient's save list would starve .noise, so it is deleted with the plots.
destroy all
delete all
setplot const

* held phases, gates at lo_cm plus and minus half the LO's differential value at theta
let step = 0
while step <= phase_steps
  set index = "$&step"
  let theta = pi * step / phase_steps
  let hold = $lo_amplitude * cos(theta) / 2
  let hold_n = -hold
  alter vholdp dc = $&hold
  alter vholdn dc = $&hold_n
  op
  let temperature = @rsrcp[temp]
  echo "theta_{$index} $&theta" >> noise_levels.txt
  echo "temperature_{$index} $&temperature" >> noise_levels.txt

  * gate ratio and the IF ports' open voltage, source driven at the RF
  ac lin 1 $&f_rf $&f_rf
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
  ac lin 1 $&f_rf $&f_rf
  let port = v(if_p) - v(if_n)
  let port_re = real(port)
  let port_im = imag(port)
  echo "port_re_{$index} $&port_re" >> noise_levels.txt
  echo "port_im_{$index} $&port_im" >> noise_levels.txt
  alter vinp acmag = 0.5
  alter vinn acmag = -0.5
  alter iport acmag = 0

  * every device's noise at the IF ports at the RF, and at if_out at the IF
  noise v(if_p, if_n) vinp lin 1 $&f_rf $&f_rf 1
  write noise_rf_{$index}.raw
  noise v(held_out) vinp lin 1 $&f_if $&f_if 1
  write noise_if_{$index}.raw
  destroy all
  let step = step + 1
end
.endc
.end
