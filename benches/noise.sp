rhizo-mixer double-sideband noise figure, an estimate from .noise
.include cells/rhizo_mixer.spice

vsup vdd 0 {vdd}

* The top level with its LO gates held one way, for .noise. ngspice has no periodic
* noise analysis, so the quad is frozen in one switching state and the measured
* conversion gain of the running mixer below scales the result.
xbm vdd 0 ibias_gm ibias_buf ibias_lo beta_multiplier
xtr vdd 0 ibias_gm threshold_reference
xgb vdd 0 ibias_gm lo_cm rf_p rf_n gate_p gate_n gm_bias
xlb vdd 0 ibias_lo lo_cm 0 0 lo_idle_p lo_idle_n lo_bias
vholdp lo_gate_p lo_cm 0.3
vholdn lo_gate_n lo_cm -0.3
xcore gate_p gate_n lo_gate_p lo_gate_n if_p if_n vdd 0 mixer_core
xib vdd 0 ibias_buf if_p if_n if_out if_buffer
rload if_out 0 1k
cload if_out 0 2p

vinp src_p 0 dc 0 ac 0.5
vinn src_n 0 dc 0 ac -0.5
rsrcp src_p rf_p 25
rsrcn src_n rf_n 25

* the running mixer, -30 dBm RF and 0 dBm LO
xmix vdd 0 mrf_p mrf_n mlo_p mlo_n mif_out rhizo_mixer
vrfp mrf_sp 0 sin(0 5m 2.5g)
vrfn mrf_sn 0 sin(0 -5m 2.5g)
rrfp mrf_sp mrf_p 25
rrfn mrf_sn mrf_n 25
vlop mlo_sp 0 sin(0 0.158 2.4g)
vlon mlo_sn 0 sin(0 -0.158 2.4g)
rlop mlo_sp mlo_p 25
rlon mlo_sn mlo_n 25
rmload mif_out 0 1k
cmload mif_out 0 2p

.control
set wr_singlescale
set wr_vecnames

* source to gate ratio at the RF frequency
op
ac lin 1 2.5g 2.5g
let gate_ratio = mag(v(gate_p) - v(gate_n))
echo "gate_ratio $&gate_ratio" > noise_levels.txt

* output noise at the IF, and the source's share of it
noise v(if_out) vinp lin 1 100meg 100meg 1
setplot noise1
let total = onoise_spectrum
let source = sqrt(onoise_rsrcp^2 + onoise_rsrcn^2)
echo "onoise_total $&total" >> noise_levels.txt
echo "onoise_source $&source" >> noise_levels.txt
echo "temperature 27" >> noise_levels.txt

* conversion gain of the running mixer
save v(mif_out) v(xmix.gate_p) v(xmix.gate_n)
tran 2p 20n 0 5p
let ifout = v(mif_out)
let rfdiff = v(xmix.gate_p) - v(xmix.gate_n)
wrdata conversion.txt ifout rfdiff
.endc
.end
