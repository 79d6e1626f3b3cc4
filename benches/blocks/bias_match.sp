Bias currents at the operating point, whole circuit

.include cells/rhizo_mixer.spice

vsupply vdd 0 {vdd}
vss vss 0 0

* RF and LO at zero, 25 ohm a leg
vrf rf_src 0 0
rrf_p rf_src rf_p 25
rrf_n rf_src rf_n 25
vlo lo_src 0 0
rlo_p lo_src lo_p 25
rlo_n lo_src lo_n 25

* IF load
rload if_out 0 1k
cload if_out 0 2p

xdut vdd vss rf_p rf_n lo_p lo_n if_out rhizo_mixer

* running state of both bias cores
.nodeset v(xdut.xbm.vn)=0.7 v(xdut.xbm.vp)={vdd-1.1} v(xdut.xtr.vr)=0.7 v(xdut.xtr.vp)={vdd-1.1}

.control
op

* references, replica and outputs by instance name; the gm pair is found by its gate nets
* in the post step, because extraction renumbers the core's devices
let rise = @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let fall = @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let replica = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[id]
let buffer = @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id]
let lo = @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]
echo "rise $&rise" > bias_levels.txt
echo "fall $&fall" >> bias_levels.txt
echo "replica $&replica" >> bias_levels.txt
echo "buffer $&buffer" >> bias_levels.txt
echo "lo $&lo" >> bias_levels.txt
show m : id vds vdsat > bias_devices.txt
.endc

.end
