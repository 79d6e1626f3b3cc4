rhizo-mixer small-signal gain over temperature
.include cells/rhizo_mixer.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

.include benches/stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(if_out) v(xdut.gate_p) v(xdut.gate_n)

* the corner's own temperature is replaced inside the deck
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  foreach temperature -40 -15 10 35 60 85
    option temp=$temperature
    tran 2p 20n 0 5p
    let ifout = v(if_out)
    let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
    wrdata spread_{$load}_{$temperature}.txt ifout rfdiff
    destroy all
  end
end
.endc
.end
