rhizo-mixer conversion gain against IF frequency
.include cells/rhizo_mixer.spice

* -30 dBm RF at 2.4 GHz plus the IF, 0 dBm LO at 2.4 GHz
vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

.include benches/stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(if_out) v(xdut.gate_p) v(xdut.gate_n)

* Every tone here is a multiple of 25 MHz, so the 40 ns window from 10 to 50 ns holds
* whole periods of each IF, RF and LO.
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  foreach if_mhz 50 75 100 125 150 175 200
    let rf = 2.4e9 + $if_mhz * 1e6
    set f_rf = $&rf
    alter @vrfp[sin] = [ 0 5m $f_rf $&rf_start ]
    alter @vrfn[sin] = [ 0 -5m $f_rf $&rf_start ]
    tran 2p 50n 0 5p
    let ifout = v(if_out)
    let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
    wrdata if_{$if_mhz}_{$load}.txt ifout rfdiff
    destroy all
  end
end
.endc
.end
