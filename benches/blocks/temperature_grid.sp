Whole circuit at its operating point on a one-degree temperature grid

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

* differential test current into the IF nodes, AC only
iif_p 0 xdut.if_p dc 0 ac 0.5m
iif_n 0 xdut.if_n dc 0 ac -0.5m

xdut vdd vss rf_p rf_n lo_p lo_n if_out rhizo_mixer

.nodeset v(xdut.xbm.vn)=0.7 v(xdut.xbm.vp)={vdd-1.1} v(xdut.xtr.vr)=0.7 v(xdut.xtr.vp)={vdd-1.1}

* At the default tolerances single grid points land a few tenths of a percent off (the buffer's
* common mode at 0 C) and read as a bend, and at 1e-5 one remains at tt, -4 C. At 1e-6 the
* operating points at tt need true gmin stepping, which the log reports as a failed dynamic step.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set filetype=ascii

* operating point from -40 to 85 C, index k at -40 + k C
save v(if_out) v(xdut.if_p) v(xdut.if_n) v(xdut.xib.x)
+ @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xlb.xmq.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xib.xmb.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xib.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xib.xmf.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xib.xmfr.msky130_fd_pr__nfet_01v8[gm]
dc temp -40 85 1

let if_out = v(if_out)
let if_out_cold = if_out[25]
let slope_cold = 1e3 * (if_out[25] - if_out[0]) / 25
let slope_mid = 1e3 * (if_out[50] - if_out[25]) / 25
let slope_hot = 1e3 * (if_out[125] - if_out[50]) / 75
echo "if_out_at_m15_v = $&if_out_cold"
echo "if_out_slope_m40_m15_mv_per_c = $&slope_cold"
echo "if_out_slope_m15_10_mv_per_c = $&slope_mid"
echo "if_out_slope_10_85_mv_per_c = $&slope_hot"

* largest step of each temperature coefficient between neighbouring degrees
let rise = @m.xdut.xbm.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let fall = @m.xdut.xtr.xmo_gm.msky130_fd_pr__pfet_01v8[id]
let buffer_bias = @m.xdut.xbm.xmo_buf.msky130_fd_pr__pfet_01v8[id]
let lo_bias = @m.xdut.xbm.xmo_lo.msky130_fd_pr__pfet_01v8[id]
let replica = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[id]
let replica_gm = @m.xdut.xgb.xmg.msky130_fd_pr__nfet_01v8[gm]
let quad_replica_gm = @m.xdut.xlb.xmq.msky130_fd_pr__nfet_01v8[gm]
let buffer_diode_gm = @m.xdut.xib.xmb.msky130_fd_pr__nfet_01v8[gm]
let pair_gm = @m.xdut.xib.xm1.msky130_fd_pr__nfet_01v8[gm]
let follower_gm = @m.xdut.xib.xmf.msky130_fd_pr__nfet_01v8[gm]
let follower_replica_gm = @m.xdut.xib.xmfr.msky130_fd_pr__nfet_01v8[gm]
let index = vector(124)
foreach name rise fall buffer_bias lo_bias replica replica_gm quad_replica_gm buffer_diode_gm pair_gm follower_gm follower_replica_gm
  let y = abs($name)
  let tc = 1e6 * (y[1,125] - y[0,124]) / y[1,125]
  let step = tc[1,124] - tc[0,123]
  let largest = vecmax(abs(step))
  let first = vecmin(index + 1e6 * (abs(step) lt largest))
  let at = -39 + first
  let signed = step[first]
  echo "{$name}_tc_step_ppm_per_c = $&signed"
  echo "{$name}_tc_step_at_c = $&at"
end

* device listing around the bend
foreach temperature -20 -5 10
  option temp=$temperature
  op
  show m : id vds vdsat vgs vth > devices_{$temperature}.txt
  destroy $curplot
end

* buffer gain from the IF nodes to X and follower gain from X to if_out at 100 MHz, -40 to 85 C
setplot const
let buffer_gain = vector(126)
let follower_gain = vector(126)
let k = 0
foreach temperature -40 -39 -38 -37 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85
  option temp=$temperature
  ac lin 1 100meg 100meg
  let b = 1e3 * db(mag(v(xdut.xib.x) / (v(xdut.if_p) - v(xdut.if_n))))
  let f = 1e3 * db(mag(v(if_out) / v(xdut.xib.x)))
  * A value crosses to the const plot as text with six digits, so the whole millidecibels and
  * the fraction go across apart.
  let b_whole = floor(b)
  let b_part = b - b_whole
  let f_whole = floor(f)
  let f_part = f - f_whole
  set b_text = "$&b_whole + $&b_part"
  set f_text = "$&f_whole + $&f_part"
  set ac_plot = $curplot
  setplot const
  let buffer_gain[k] = $b_text
  let follower_gain[k] = $f_text
  let k = k + 1
  destroy $ac_plot
end
let index = vector(124)
foreach name buffer_gain follower_gain
  let y = $name
  let slope = y[1,125] - y[0,124]
  let step = slope[1,124] - slope[0,123]
  let largest = vecmax(abs(step))
  let first = vecmin(index + 1e6 * (abs(step) lt largest))
  let at = -39 + first
  let signed = step[first]
  let cold = (y[25] - y[0]) / 25
  let mid = (y[50] - y[25]) / 25
  echo "{$name}_slope_m40_m15_mdb_per_c = $&cold"
  echo "{$name}_slope_m15_10_mdb_per_c = $&mid"
  echo "{$name}_slope_step_mdb_per_c = $&signed"
  echo "{$name}_slope_step_at_c = $&at"
end
.endc

.end
