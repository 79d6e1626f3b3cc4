mixer_core alone: conversion gain from the gm gates to the IF nodes on ideal bias

* gm_bias and lo_bias currents of the whole circuit at the corner, set in mixer_core.toml
.param gm_bias=71u lo_bias=51u buffer_input=0.37p

vsup vdd 0 {vdd}
xdut gate_p gate_n lo_p lo_n if_p if_n vdd 0 mixer_core
* if_buffer's input, from the IF pole with and without the buffer
cbp if_p 0 {buffer_input}
cbn if_n 0 {buffer_input}

* gate common mode from a sixth of a gm side, which takes the weighted current itself
ibg vdd gate_cm {gm_bias}
xmq gate_cm lo_cm mid 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmg mid gate_cm source 0 sky130_fd_pr__nfet_01v8 w=12.5 l=0.35 ad=3.63 as=3.63 pd=25.58 ps=25.58
xrs source 0 0 sky130_fd_pr__res_high_po w=5.73 l=6.63
cgcm gate_cm 0 10p

* LO common mode from lo_bias's quad replica
ibl vdd lo_cm {lo_bias}
xml lo_cm lo_cm level 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
