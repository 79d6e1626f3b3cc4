rhizo-mixer conversion gain, compression and supply current
.include cells/rhizo_mixer.spice

vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

* -30 dBm small signal; the large level is set below from the gate ratio
.include benches/stimulus.inc
.csparam f_rf={f_rf}
.csparam rf_leg={rf_leg}

.control
set wr_singlescale
set wr_vecnames

* operating point, and the source level that puts 200 mVpp on the gates
op
show m : id vds vdsat > op_devices.txt
let id_replica = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[id]
let gm_replica = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[gm]
let gmbs_replica = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[gmbs]
let vs_replica = v(xdut.xgb.source)
echo "id_replica $&id_replica" > op_levels.txt
echo "gm_replica $&gm_replica" >> op_levels.txt
echo "gmbs_replica $&gmbs_replica" >> op_levels.txt
echo "vs_replica $&vs_replica" >> op_levels.txt
ac lin 1 $&f_rf $&f_rf
let ratio = mag(v(xdut.gate_p) - v(xdut.gate_n))
let leg = 0.05 / ratio
set large_leg = $&leg
set small_leg = $&rf_leg
echo "large_leg $large_leg" >> op_levels.txt
destroy all

save v(if_out) v(xdut.gate_p) v(xdut.gate_n) i(vsup)

* both levels into both loads
foreach load grounded ac
  strcmp coupled $load ac
  if $coupled = 0
    alter rground 1e12
    alter rcouple 1k
  end
  foreach level small large
    strcmp small $level small
    if $small = 0
      alter @vrfp[sin] = [ 0 $small_leg $&f_rf $&rf_start ]
      alter @vrfn[sin] = [ 0 -$small_leg $&f_rf $&rf_start ]
    else
      alter @vrfp[sin] = [ 0 $large_leg $&f_rf $&rf_start ]
      alter @vrfn[sin] = [ 0 -$large_leg $&f_rf $&rf_start ]
    end
    tran 2p 20n 0 5p
    let ifout = v(if_out)
    let rfdiff = v(xdut.gate_p) - v(xdut.gate_n)
    let isupply = -i(vsup)
    wrdata gain_{$level}_{$load}.txt ifout rfdiff isupply
    destroy all
  end
end
.endc
.end
