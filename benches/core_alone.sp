mixer_core alone: conversion gain from the gm gates to the IF nodes on ideal bias

* gm_bias and lo_bias currents of the whole circuit at the corner, set in mixer_core.toml
.param gm_bias=71u lo_bias=51u buffer_input=0.67p

vsup vdd 0 {vdd}
xdut gate_p gate_n lo_p lo_n if_p if_n bleed_gate vdd 0 mixer_core
* if_buffer's input, as rhizo/noise_model.py's BUFFER_INPUT_C
cbp if_p 0 {buffer_input}
cbn if_n 0 {buffer_input}

* gate common mode from gm_bias's replica, a quarter of a gm side
* xmq takes the quad's share of the weighted current (9/4 of it, 160 uA at tt), and the bleed
* copy adds the bleed's (3/4 of it) at mid, as gm_bias's mirror ratios give them.
ibg vdd gate_cm {9*gm_bias/4}
xmq gate_cm lo_cm mid 0 sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrbc vdd bsc vdd sky130_fd_pr__res_high_po w=1.41 l=42.3
xmbc mid bleed_gate bsc bsc sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmg mid gate_cm source 0 sky130_fd_pr__nfet_01v8 w=37.5 l=0.35 ad=10.88 as=10.88 pd=75.58 ps=75.58
xrs source 0 0 sky130_fd_pr__res_high_po w=5.73 l=6.63 m=3 mult=3
cgcm gate_cm 0 10p

* bleed gate from gm_bias's replica diode, one 6 um finger on one 9.8 kohm unit
ibb bleed_gate 0 {3*gm_bias/4}
xrbr vdd bsr vdd sky130_fd_pr__res_high_po w=1.41 l=42.3
xmbr bleed_gate bleed_gate bsr bsr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cbg vdd bleed_gate 10p

* LO common mode from lo_bias's quad replica
ibl vdd lo_cm {lo_bias}
xml lo_cm lo_cm level 0 sky130_fd_pr__nfet_01v8 w=10.67 l=0.25 ad=3.09 as=3.09 pd=21.92 ps=21.92
xrl level 0 0 sky130_fd_pr__res_high_po w=1.41 l=38
clcm lo_cm 0 10p

* RF at -30 dBm and 0 dBm LO on their common modes, 25 ohm a leg
vrfp rf_sp gate_cm sin(0 5m 2.5g)
vrfn rf_sn gate_cm sin(0 -5m 2.5g)
rrfp rf_sp gate_p 25
rrfn rf_sn gate_n 25
vlop lo_sp lo_cm sin(0 0.158 2.4g)
vlon lo_sn lo_cm sin(0 -0.158 2.4g)
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

.control
save v(if_p) v(if_n) v(gate_p) v(gate_n)
tran 2p 20n 10n 5p
linearize v(if_p) v(if_n) v(gate_p) v(gate_n)

* single-bin DFT over 10 to 20 ns; the last point repeats the first period's start
let last = length(time) - 2
let t = time[0,last]
let ifd = v(if_p)[0,last] - v(if_n)[0,last]
let rfd = v(gate_p)[0,last] - v(gate_n)[0,last]
let wif = 2*pi*100e6
let wrf = 2*pi*2.5e9

* known answer first: 0.25 at the IF and 0.1 at the RF give 7.959 dB
let probe_if = 0.25*cos(wif*t + 0.7) + 0.1*cos(wrf*t)
let probe_rf = 0.1*sin(wrf*t - 0.3) + 0.25*cos(wif*t)
let probe_a = 2*sqrt(mean(probe_if*cos(wif*t))^2 + mean(probe_if*sin(wif*t))^2)
let probe_b = 2*sqrt(mean(probe_rf*cos(wrf*t))^2 + mean(probe_rf*sin(wrf*t))^2)
let probe_db = 20*log10(probe_a/probe_b)

let amp_if = 2*sqrt(mean(ifd*cos(wif*t))^2 + mean(ifd*sin(wif*t))^2)
let amp_rf = 2*sqrt(mean(rfd*cos(wrf*t))^2 + mean(rfd*sin(wrf*t))^2)
let gain = 20*log10(amp_if/amp_rf)
echo "dft_check_db = $&probe_db"
if abs(probe_db - 7.9588) < 0.01
  echo "gain_db = $&gain"
else
  echo "core_alone: the DFT's known answer failed, so no gain is given"
end
.endc
.end
