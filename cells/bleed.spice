* bleed: PMOS current sources into the quad's source nodes (the gm drains)
* The gm pair carries more current than the quad, so its Gm rises while the quad's current
* stays where the 200 mVpp row needs it. bleed_gate comes from gm_bias's replica diode, which
* carries a quarter of one side's bleed through a quarter of this device and four times R_B.

.subckt bleed bleed_gate drain_p drain_n vdd

* R_B, four 5.6 kohm units a side, 1.4 kohm: 0.6 V at 0.43 mA, so the resistor sets the
* current and its noise (4kT/R_B) stays near a 0.7 mS device's
xrb1 vdd src_p vdd sky130_fd_pr__res_high_po w=1.41 l=23.1 mult=4 m=4
xrb2 vdd src_n vdd sky130_fd_pr__res_high_po w=1.41 l=23.1 mult=4 m=4

* four fingers of 6 um at L 0.15, short for little drain capacitance at the quad sources;
* about 0.23 V of overdrive at 0.43 mA, 0.5 V of Vsd left at ss, -40 C, 1.62 V
xmb1 drain_p bleed_gate src_p vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2 drain_n bleed_gate src_n vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends bleed
