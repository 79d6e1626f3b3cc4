* if_buffer block bench: 100 MHz gain, DC levels and margins, grounded and AC-coupled loads

.include cells/if_buffer.spice

.param vin_cm = {vdd-0.6}
.param ibias_ua = 25.7

* grounded load
vsupg vdd_g 0 {vdd}
ibg 0 ibias_g dc {ibias_ua*1e-6}
vpg src_pg 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 100meg)
vng src_ng 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} 0 100meg)
* source as rc_load's 535 ohm and 0.4 pF
rpg src_pg if_pg 535
rng src_ng if_ng 535
cpg if_pg vdd_g 0.4p
cng if_ng vdd_g 0.4p
xg vdd_g 0 ibias_g if_pg if_ng out_g if_buffer
rlg out_g 0 1k
clg out_g 0 2p

* AC-coupled load
vsupa vdd_a 0 {vdd}
iba 0 ibias_a dc {ibias_ua*1e-6}
vpa src_pa 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 100meg)
vna src_na 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} 0 100meg)
rpa src_pa if_pa 535
rna src_na if_na 535
cpa if_pa vdd_a 0.4p
cna if_na vdd_a 0.4p
xa vdd_a 0 ibias_a if_pa if_na out_a if_buffer
cla out_a 0 2p
cca out_a load_a 10n
rla load_a 0 1k

.control
set num_threads=1
save all @m.xg.xmf.msky130_fd_pr__nfet_01v8[id] @m.xa.xmf.msky130_fd_pr__nfet_01v8[id]

* operating point
op
show m : vdsat vds id
let vin_cm = v(src_pg)
set vcm = $&vin_cm
let out_g_dc = v(out_g)
let out_a_dc = v(out_a)
let x_dc = v(xg.x)
let y_dc = v(xg.y)
let cm_dc = v(xg.cm)
let fg_dc = v(xg.fgr)
let supply_g = -i(vsupg)*1e3
let supply_a = -i(vsupa)*1e3
let tail1 = @m.xg.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let tail2 = @m.xg.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let pair2 = @m.xg.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xg.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sinkm = @m.xa.xms.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xms.msky130_fd_pr__nfet_01v8[vdsat]
let tail_id = @m.xg.xmt1.msky130_fd_pr__nfet_01v8[id]*1e3
let sink_id = @m.xa.xms.msky130_fd_pr__nfet_01v8[id]*1e3
echo "if_out_dc_grounded_v = $&out_g_dc"
echo "if_out_dc_coupled_v = $&out_a_dc"
echo "x_dc_v = $&x_dc"
echo "y_dc_v = $&y_dc"
echo "input_cm_v = $&cm_dc"
echo "follower_gate_v = $&fg_dc"
echo "tail1_margin_v = $&tail1"
echo "tail2_margin_v = $&tail2"
echo "pair_x_margin_v = $&pair2"
echo "sink_margin_v = $&sinkm"
echo "tail_ma = $&tail_id"
echo "sink_ma = $&sink_id"
echo "supply_grounded_ma = $&supply_g"
echo "supply_coupled_ma = $&supply_a"

* small signal at 100 MHz
ac lin 1 100meg 100meg
let vdiff_g = v(if_pg) - v(if_ng)
let vdiff_a = v(if_pa) - v(if_na)
let gain_ss_g = db(v(out_g)/vdiff_g)
let gain_ss_a = db(v(out_a)/vdiff_a)
let gain_x = db(v(xg.x)/vdiff_g)
let gain_fol_g = db(v(out_g)/v(xg.x))
let gain_fol_a = db(v(out_a)/v(xa.x))
let x_per_src = mag(v(xg.x))
echo "gain_small_grounded_db = $&gain_ss_g"
echo "gain_small_coupled_db = $&gain_ss_a"
echo "gain_to_x_db = $&gain_x"
echo "follower_grounded_db = $&gain_fol_g"
echo "follower_coupled_db = $&gain_fol_a"

* large signal, 0.25 V peak at X
let amp = 0.25/x_per_src/2
let amp_neg = -amp
set amp_side = $&amp
set amp_side_neg = $&amp_neg
alter @vpg[sin] = [ $vcm $amp_side 100e6 ]
alter @vpa[sin] = [ $vcm $amp_side 100e6 ]
alter @vng[sin] = [ $vcm $amp_side_neg 100e6 ]
alter @vna[sin] = [ $vcm $amp_side_neg 100e6 ]
tran 5p 40n 0 5p
let ing = v(if_pg) - v(if_ng)
let ina = v(if_pa) - v(if_na)
let outg = v(out_g)
let outa = v(out_a)
let xg = v(xg.x)
let followerg = @m.xg.xmf.msky130_fd_pr__nfet_01v8[id]
let followera = @m.xa.xmf.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata buffer_large.txt ing ina outg outa xg followerg followera
.endc

.end
