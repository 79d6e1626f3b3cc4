* Gm into the IF ports, the quad held one way
.include biased_core.inc

* quad gates held one way, as in the noise bench
.param lo_hold=0.3

vsup vdd 0 {vdd}
* bias currents, set for each point below
igm vdd ibias_gm 70u
ilo vdd ibias_lo 50u
xstage vdd ibias_gm ibias_lo lo_cm rf_p rf_n 0 0 gate_p gate_n lo_p lo_n if_p if_n biased_core
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25
vlop lo_p lo_cm {lo_hold}
vlon lo_n lo_cm {-lo_hold}
vrfp rf_sp 0 dc 0 ac 0.5
vrfn rf_sn 0 dc 0 ac -0.5
* The IF ports go to ground through 1 F, open at DC and a short at the RF, so the
* held sources read the differential current.
choldp if_p hold_p 1
choldn if_n hold_n 1
vholdp hold_p 0 0
vholdn hold_n 0 0

.control
let index = 0
while index < length(point_temperature)
  let temperature = point_temperature[index]
  option temp=$&temperature
  alter igm dc = point_gm_bias[index]
  alter ilo dc = point_lo_bias[index]

  op
  let cm = v(if_p)
  echo "p{$&index}_if_cm $&cm" >> static.txt

  ac lin 1 2.5e9 2.5e9
  let gm = mag((i(vholdp) - i(vholdn)) / (v(gate_p) - v(gate_n)))
  echo "p{$&index}_gm $&gm" >> static.txt
  destroy all
  let index = index + 1
end
.endc
