Bias start-up from a supply ramp, whole circuit

.include cells/rhizo_mixer.spice

* supply ramp; the DC value serves the reference operating point
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0
vramp ramp 0 {ramp}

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
.nodeset v(xdut.xbm.vn)=0.8 v(xdut.xbm.vp)={vdd-1.1} v(xdut.xtr.vr)=0.8 v(xdut.xtr.vp)={vdd-1.1}

.control
option noinit

* reference: operating point at full supply
op
let rise = @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let fall = @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let sum = rise + fall
let buffer = @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id]
let lo = @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]
let replica = @m.xdut.xgb.xmpo.msky130_fd_pr__pfet_01v8[id]
echo "rise $&rise" > startup_reference.txt
echo "fall $&fall" >> startup_reference.txt
echo "sum $&sum" >> startup_reference.txt
echo "buffer $&buffer" >> startup_reference.txt
echo "lo $&lo" >> startup_reference.txt
echo "replica $&replica" >> startup_reference.txt

* start-up branches once running, in uA
let bm_injector = 1e6 * @m.xdut.xbm.xsu_in.msky130_fd_pr__nfet_01v8[id]
let bm_pullup = 1e6 * @m.xdut.xbm.xsu_p3.msky130_fd_pr__pfet_01v8[id]
let tr_injector = 1e6 * @m.xdut.xtr.xsu_in.msky130_fd_pr__nfet_01v8[id]
let tr_pullup = 1e6 * @m.xdut.xtr.xsu_p3.msky130_fd_pr__pfet_01v8[id]
echo "startup_branch_ua_bm_injector = $&bm_injector"
echo "startup_branch_ua_bm_pullup = $&bm_pullup"
echo "startup_branch_ua_tr_injector = $&tr_injector"
echo "startup_branch_ua_tr_pullup = $&tr_pullup"

* ramp and 10 us, run a little past the sample
let ramp = v(ramp)
let sample_time = ramp + 10u
let stop_time = sample_time + 200n
let max_step = ramp / 200
let step_cap = 1e-7
if max_step > step_cap
  let max_step = step_cap
end
save @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xgb.xmpo.msky130_fd_pr__pfet_01v8[id] vdd
set sample_time = $&sample_time
tran $&max_step $&stop_time 0 $&max_step
let rise_t = @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let fall_t = @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let buffer_t = @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id]
let lo_t = @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]
let replica_t = @m.xdut.xgb.xmpo.msky130_fd_pr__pfet_01v8[id]
meas tran rise_s find rise_t at=$sample_time
meas tran fall_s find fall_t at=$sample_time
meas tran buffer_s find buffer_t at=$sample_time
meas tran lo_s find lo_t at=$sample_time
meas tran replica_s find replica_t at=$sample_time
let sum_s = rise_s + fall_s
echo "rise $&rise_s" > startup_sample.txt
echo "fall $&fall_s" >> startup_sample.txt
echo "sum $&sum_s" >> startup_sample.txt
echo "buffer $&buffer_s" >> startup_sample.txt
echo "lo $&lo_s" >> startup_sample.txt
echo "replica $&replica_s" >> startup_sample.txt
.endc

.end
