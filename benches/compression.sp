rhizo-mixer conversion gain against RF level
.include cells/rhizo_mixer.spice

* RF at 2.5 GHz, level set in the loop below; 0 dBm LO at 2.4 GHz
vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

.include benches/stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save v(if_out) v(xdut.gate_p) v(xdut.gate_n)

* available RF level in dBm, 0 dBm is 0.158 V open-circuit a leg
* We keep the mixer bench's 10 to 20 ns window although the bias still settles after it. A
* 100 ns run at tt on the grounded load read the gain at -30 dBm 0.016 dB higher and at
* -4 dBm 0.012 dB lower over 60 to 100 ns, which would put the 1 dB point about 0.1 dB lower.
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  foreach level -30 -24 -18 -15 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6
    let leg = 0.158 * 10 ^ ($level / 20)
    set rf_leg = $&leg
    alter @vrfp[sin] = [ 0 $rf_leg 2.5g $&rf_start ]
    alter @vrfn[sin] = [ 0 -$rf_leg 2.5g $&rf_start ]
    tran 2p 20n 0 5p
    let ifout = v(if_out)
    let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
    wrdata rf_{$level}_{$load}.txt ifout rfdiff
    destroy all
  end
end
.endc
.end
