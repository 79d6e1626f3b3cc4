* bleed: PMOS current sources into the quad's source nodes (the gm drains)
* The gm pair carries more current than the quad, so its Gm rises while the quad's current
* stays where the 200 mVpp row needs it. bleed_gate comes from gm_bias's replica diode, which
* carries a quarter of one side's bleed through a quarter of this device and four times R_B.

.subckt bleed bleed_gate drain_p drain_n vdd

* R_B, four 9.8 kohm units a side, 2.45 kohm: 0.5 V at 0.2 mA, so the resistor sets the
* current and its noise (4kT/R_B) stays near a 0.4 mS device's. More drop leaves the replica's
* sink below saturation at ss, -40 C.
xrb1 vdd src_p vdd sky130_fd_pr__res_high_po w=1.41 l=42.3 mult=4 m=4
xrb2 vdd src_n vdd sky130_fd_pr__res_high_po w=1.41 l=42.3 mult=4 m=4

* four fingers of 6 um at L 0.15, short for little drain capacitance at the quad sources
* Each side sits in its own n-well at its source, as the replica does.
xmb1 drain_p bleed_gate src_p src_p sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2 drain_n bleed_gate src_n src_n sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends bleed
