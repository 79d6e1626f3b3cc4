* RF and LO sources and the IF load of the whole-circuit benches, on xdut's ports

* -30 dBm RF and 0 dBm LO, given as open-circuit amplitudes a leg (the P dBm convention)
.param rf_leg=5m lo_leg=0.158 f_rf=2.5g f_lo=2.4g

* RF, 25 ohm a leg, from rf_start on
* The RF starts once the coupling preset below has opened, so the couplings hold no IF, and
* 6 ns before the window, which the IF path needs to reach its full level at ss_cold. An
* alter of the sine must give all four values, as one of three drops the delay.
.param rf_start=4n
.csparam rf_start={rf_start}
vrfp rf_sp 0 dc 0 ac 0.5 sin(0 {rf_leg} {f_rf} {rf_start})
vrfn rf_sn 0 dc 0 ac -0.5 sin(0 {-rf_leg} {f_rf} {rf_start})
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25

* LO, 25 ohm a leg
vlop lo_sp 0 sin(0 {lo_leg} {f_lo})
vlon lo_sn 0 sin(0 {-lo_leg} {f_lo})
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

* IF load 1 kohm || 2 pF, returned to ground or through 10 nF
cload if_out 0 2p
rground if_out 0 1k
rcouple if_out load_return 1e12
ccouple load_return 0 10n

* coupling preset
* The operating point has the LO static, so the quad's threshold mismatch leaves an offset
* at the IF nodes that the running LO averages away, and the buffer's input and follower
* couplings (up to 6 pF with 50 kohm) take up to 300 ns to follow it. These switches hold the
* coupled nodes at their bias until 3 ns and open (1e15 ohm) at 3.5 ns, so each coupling
* enters the benches' 10 to 20 ns window with the LO's running charge. A switch on a net
* that the buffer does not have lands on a new floating node and does nothing, so the
* tests find each of these nets in the buffer's netlist.
.param settle_assist=1
.param assist_open=3n
vassist assist 0 pwl(0 {settle_assist} {assist_open} {settle_assist} {assist_open + 1n} 0)
sassist_p xdut.xib.gp xdut.xib.cm assist 0 assist_switch
sassist_n xdut.xib.gn xdut.xib.cm assist 0 assist_switch
sassist_f xdut.xib.fg xdut.xib.fgr assist 0 assist_switch
sassist_s xdut.xib.sg xdut.xib.sd assist 0 assist_switch
.model assist_switch sw vt=0.5 vh=0 ron=100 roff=1e15
