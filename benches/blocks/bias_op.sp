Bias blocks, operating point with ideal loads

.include cells/beta_multiplier.spice
.include cells/threshold_reference.spice

vsupply vdd 0 {vdd}
vss vss 0 0

* ideal loads at the receiving blocks' input levels
.param load=0.9
vgm ibias_gm 0 {load}
vbuf ibias_buf 0 {load+0.1}
vlo ibias_lo 0 {load}

xbm vdd vss ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd vss ibias_tr threshold_reference
vtr ibias_tr ibias_gm 0

.nodeset v(xbm.vn)=0.7 v(xbm.vp)={vdd-1} v(xtr.vr)=0.6 v(xtr.vp)={vdd-1}

.control
op
let i_rise = i(vgm) - i(vtr)
let i_fall = i(vtr)
let i_buf = i(vbuf)
let i_lo = i(vlo)
print i_rise i_fall i_buf i_lo
print v(xbm.vn) v(xbm.vp) v(xbm.src) v(xbm.su_s) v(xtr.vr) v(xtr.vb) v(xtr.vp) v(xtr.su_s)
show m : id vds vdsat
.endc
.end
