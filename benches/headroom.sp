rhizo-mixer headroom with the LO at its common mode
.include cells/rhizo_mixer.spice

* supply ramps from zero, so each sample also starts up on its own
vsup vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 rf_p rf_n lo_p lo_n if_out rhizo_mixer

* RF and LO sources at zero, 25 ohm a leg
rrfp rf_p 0 25
rrfn rf_n 0 25
rlop lo_p 0 25
rlon lo_n 0 25

* IF load 1 kohm || 2 pF
rload if_out 0 1k
cload if_out 0 2p

.control
save v(if_out) v(vdd)
tran 10n 20u
show m : id vds vdsat > devices.txt
let level = v(if_out)[length(v(if_out)) - 1]
echo "if_out $&level" > levels.txt
let supply = v(vdd)[length(v(vdd)) - 1]
echo "vdd $&supply" >> levels.txt
.endc
.end
