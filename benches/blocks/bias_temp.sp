Bias currents against temperature, ideal loads

.include cells/beta_multiplier.spice
.include cells/threshold_reference.spice

vsupply vdd 0 {vdd}

* ideal loads at the receiving blocks' input levels
vgm ibias_gm 0 0.9
vbuf ibias_buf 0 1.0
vlo ibias_lo 0 0.9
vtr ibias_tr ibias_gm 0

xbm vdd 0 ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd 0 ibias_tr threshold_reference

.nodeset v(xbm.vn)=0.8 v(xbm.vp)={vdd-1.1} v(xtr.vr)=0.8 v(xtr.vp)={vdd-1.1}

.control
* one-degree steps, so that index 67 is 27 C
dc temp -40 85 1
let rise = i(vgm) - i(vtr)
let fall = i(vtr)
let rise_slope = 1e6 * (rise[125] - rise[0]) / (125 * rise[67])
let fall_slope = 1e6 * (fall[125] - fall[0]) / (125 * fall[67])
print rise[0] rise[25] rise[50] rise[67] rise[75] rise[100] rise[125]
print fall[0] fall[25] fall[50] fall[67] fall[75] fall[100] fall[125]
echo "rise_slope_ppm_per_k = $&rise_slope"
echo "fall_slope_ppm_per_k = $&fall_slope"
.endc

.end
