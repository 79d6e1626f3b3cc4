* Bias references over temperature, their outputs held

* receivers' input levels at tt; 0.1 V more on i_gm moves the gm current by 0.13 % at tt
.param gm_level=0.7 buffer_level=0.7 lo_level=1.3

vsup vdd 0 {vdd}
vi_gm i_gm 0 {gm_level}
vi_buffer i_buffer 0 {buffer_level}
vi_lo i_lo 0 {lo_level}
vfall fall_out i_gm 0
xrise vdd 0 i_gm i_buffer i_lo beta_multiplier
xfall vdd 0 fall_out threshold_reference
.nodeset v(xrise.vn)=0.7 v(xrise.vp)={vdd-1} v(xfall.vr)=0.6 v(xfall.vp)={vdd-1}

.control
set wr_singlescale
set wr_vecnames
dc temp -40 85 1

* currents out of the references, into the held outputs
let fall = i(vfall)
let rise = i(vi_gm) - i(vfall)
let buffer = i(vi_buffer)
let lo = i(vi_lo)
wrdata bias.txt rise fall buffer lo
.endc
