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

* currents in uA; gm is one side of the gm pair, read by instance name, so the bench
* runs with --schematic (extraction renumbers the core's devices)
let rise_ua = 1e6 * @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let fall_ua = 1e6 * @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let sum_ua = rise_ua + fall_ua
let replica_ua = 1e6 * @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[id]
let gm_ua = 1e6 * @m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let buffer_ua = 1e6 * @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id]
let lo_ua = 1e6 * @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]

* A failed operating point falls back to a transient one, which can leave a core at zero
* current. Print nothing then, so that the sample shows as missing instead of as an outlier.
let running = (rise_ua gt 20) & (fall_ua gt 2) & (gm_ua gt 150)
if running
  echo "rise_ua = $&rise_ua"
  echo "fall_ua = $&fall_ua"
  echo "sum_ua = $&sum_ua"
  echo "replica_ua = $&replica_ua"
  echo "gm_ua = $&gm_ua"
  echo "buffer_ua = $&buffer_ua"
  echo "lo_ua = $&lo_ua"
else
  echo "bias_match: a bias core is not running (rise $&rise_ua uA, fall $&fall_ua uA, gm $&gm_ua uA)"
end
.endc

.end
