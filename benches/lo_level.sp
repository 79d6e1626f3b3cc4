rhizo-mixer conversion gain against LO level
.include cells/rhizo_mixer.spice

* -30 dBm RF at 2.5 GHz; the LO level is set in the loop below
vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

.include benches/stimulus.inc

* available LO levels in dBm, lo_steps of them from lo_first; the weak-LO row runs -6 dBm alone
.param lo_first=-6 lo_step=1.5 lo_steps=7
.csparam lo_first={lo_first} lo_step={lo_step} lo_steps={lo_steps}

.control
set wr_singlescale
set wr_vecnames
save v(if_out) v(xdut.gate_p) v(xdut.gate_n)
echo "* LO levels of this run, dBm" > lo_levels.txt

* 0 dBm is 0.158 V open-circuit a leg
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  let step = 0
  while step < lo_steps
    let level_dbm = lo_first + step * lo_step
    set level = "$&level_dbm"
    if $coupled <> 0
      echo "$level" >> lo_levels.txt
    end
    let leg = 0.158 * 10 ^ (level_dbm / 20)
    set lo_leg = "$&leg"
    alter @vlop[sin] = [ 0 $lo_leg 2.4g ]
    alter @vlon[sin] = [ 0 -$lo_leg 2.4g ]
    tran 2p 20n 0 5p
    let ifout = v(if_out)
    let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
    wrdata lo_{$level}_{$load}.txt ifout rfdiff
    destroy all
    let step = step + 1
  end
end
.endc
.end
