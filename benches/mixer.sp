rhizo-mixer conversion gain, compression and supply current
.include cells/rhizo_mixer.spice

* sources are given as open-circuit amplitudes a leg (the P dBm convention)
* -30 dBm small signal and 0 dBm LO; the large level is set below from the gate ratio
.param rf_small=5m lo_leg=0.158 f_rf=2.5g f_lo=2.4g

vsup vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

* RF, 25 ohm a leg
vrfp rf_sp 0 dc 0 ac 0.5 sin(0 {rf_small} {f_rf})
vrfn rf_sn 0 dc 0 ac -0.5 sin(0 {-rf_small} {f_rf})
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25

* LO, 25 ohm a leg
vlop lo_sp 0 sin(0 {lo_leg} {f_lo})
vlon lo_sn 0 sin(0 {-lo_leg} {f_lo})
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

* IF load 1 kohm || 2 pF, returned to ground or through 10 nF
cload if_out 0 2p
rground if_out 0 1k
rcouple if_out load_return 1e12
ccouple load_return 0 10n

.control
set wr_singlescale
set wr_vecnames

* operating point, and the source level that puts 200 mVpp on the gates
op
show m : id vds vdsat > op_devices.txt
let id_replica = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[id]
echo "id_replica $&id_replica" > op_levels.txt
ac lin 1 2.5g 2.5g
let ratio = mag(v(xdut.gate_p) - v(xdut.gate_n))
let leg = 0.05 / ratio
set large_leg = $&leg
set small_leg = 5m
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
      alter @vrfp[sin] = [ 0 $small_leg 2.5g ]
      alter @vrfn[sin] = [ 0 -$small_leg 2.5g ]
    else
      alter @vrfp[sin] = [ 0 $large_leg 2.5g ]
      alter @vrfn[sin] = [ 0 -$large_leg 2.5g ]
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
