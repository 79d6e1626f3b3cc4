rhizo-mixer conversion gain against LO level
.include cells/rhizo_mixer.spice

* -30 dBm RF at 2.5 GHz; the LO level is set in the loop below
vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

.include benches/stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(if_out) v(xdut.gate_p) v(xdut.gate_n)

* available LO level in dBm; 0 dBm is 0.158 V open-circuit a leg
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  foreach level -6 -4.5 -3 -1.5 0 1.5 3
    let leg = 0.158 * 10 ^ ($level / 20)
    set lo_leg = $&leg
    alter @vlop[sin] = [ 0 $lo_leg 2.4g ]
    alter @vlon[sin] = [ 0 -$lo_leg 2.4g ]
    tran 2p 20n 0 5p
    let ifout = v(if_out)
    let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
    wrdata lo_{$level}_{$load}.txt ifout rfdiff
    destroy all
  end
end
.endc
.end
