# Layout of mixer_core

`layout/core.py` draws the gm pair, the switching quad and the RC load from layers with `klayout.db`, one
function a cell, and places them in `mixer_core` with the wires between them (`make layout`, which writes
`build/gds/mixer_core.gds`). The cell is 112.0 by 51.7 um (5788 um2) inside a p-tap ring on vss. The
picture in `doc/plots/mixer_core.png` is made by `layout/plot.py` from that GDS.

## Arrangement

| Cell | Arrangement |
|---|---|
| gm_pair | 12 fingers a device of 6.25 by 0.35 um, in units of two around a shared drain, ABBA over 12 units with a shorted dummy at each end. Six R_S units a side beside the fingers, ABABAB on the left and BABABA on the right, source heads at the bottom on two met2 buses. Drains rise to two met2 buses of equal length on the edge that faces the quad. |
| switch_quad | Two blocks of 8 fingers a device (7.5 by 0.15 um), q1 with q2 on drain_p and q4 with q3 on drain_n, each in units of two around a shared IF strip, ABBA with lo_p as A in both blocks. Four lo_p and four lo_n gate contacts a block. The two LO buses change places between the blocks. Shorted dummies at both ends of each block. |
| rc_load | R_L A and B side by side in an n-well tied to vdd, with one 10 by 10 um MIM unit on each side, top plate down to its IF bar and bottom plate up to the vdd bar. |
| mixer_core | The quad sits over the middle of the gm fingers and the load over the quad. One met3 strap a net joins the gm drain buses to the quad's drain buses, and one a net joins the quad's IF buses to the load, mirrored about the centre. |

The sizes are constants at the top of the script, because the core is still being tuned:

| Constant | Value |
|---|---|
| GM_FINGER_W, GM_FINGERS, GM_L | 6.25 um, 12 a device, 0.35 um |
| RS_W, RS_L, RS_UNITS | 5.73 um, 6.63 um, 6 a side |
| QUAD_FINGER_W, QUAD_FINGERS, QUAD_L | 7.5 um, 8 a device, 0.15 um |
| RL_W, RL_L, RL_UNITS | 5.73 um, 13.8 um, 1 a side |
| CL_SIZE | 10 um square, one unit a side |

Every diffusion strip has li and contacts over its whole height, but met1 only over the share that starts at
the end it leaves from (half, in `REACH_QUAD` and `REACH_GM`), so that neighbouring strips' met1 barely
overlaps. The gm sources keep met1 over their whole height, because li resistance there would add to R_S and
the extraction, which gives capacitance only, would not show it. By hand, li over half a gm drain strip adds
about 3 ohm in series between the gm drain and the quad source, and about as much at the quad's source strips,
both in series with a current and small against the switches' 1/gm.

## Ports

| Port | Metal | Place |
|---|---|---|
| gate_p, gate_n | met2 | left and right ends of the gm gate buses |
| lo_p, lo_n | met2 | left and right ends of the quad's lower LO bus |
| if_p, if_n | met2 | left and right ends of the quad's IF buses |
| vdd | met1 | left end of the load's vdd bar |
| vss | met1 | the tap ring |

drain_p and drain_n are also labelled on their met3 straps in the top cell, without a pin.

## Extraction

These are the wiring capacitances (`Cw`) that Magic extracts, summed over every other net. Diffusion is not
included. It is carried by the devices' ad and as, and drain_p has 30.5 um2 of it against 56.6 um2 in the
schematic's values. They come from `signoff run signoff/mixer_core.toml -j 2` (extraction does not depend on
the corner).

| Net | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| drain_p | 29.0 | source_p 6.2, if_p 4.8, if_n 4.7, lo_p 3.3, vss 2.8, drain_n 2.8 |
| drain_n | 28.9 | source_n 6.1, if_p 4.8, if_n 4.7, lo_n 3.3, vss 3.2, drain_p 2.8 |
| if_p, if_n | 34.0, 34.4 | vdd 10.3 and 10.6, the other IF node 7.7 |
| lo_p, lo_n | 11.7, 11.5 | |
| gate_p, gate_n | 12.4, 10.9 | |

The core's gain from the gm gates to the differential IF nodes, from `benches/core_alone.sp` at the four locked
corners, compares as follows. The first column is the same run, the others are `signoff sim
signoff/mixer_core.toml core_alone --corner tt,ss_cold,ff_hot,ff_hot_low_supply --schematic`, once without the
estimated wire loads and once with them (the cells as they were before this layout, in a scratch copy).

| Corner | Extracted (dB) | Schematic, no wire loads (dB) | Schematic, estimated loads (dB) |
|---|---|---|---|
| tt | 3.91 | 3.97 | 3.67 |
| ss_cold | 5.23 | 5.34 | 5.06 |
| ff_hot | 2.79 | 2.84 | 2.51 |
| ff_hot_low_supply | 2.48 | 2.52 | 2.18 |

The drawn core costs 0.04 to 0.11 dB against the bare schematic, and gains 0.17 to 0.30 dB against the
estimates, mostly because shared strips hold less diffusion on drain_p than the schematic's ad and as say.
The whole run of the configuration took 19 s on two cores: DRC 9 s, LVS and extraction 2 s each, the row at four
corners 15 s and the fault 3 s.

## What LVS needed

`cells/mixer_core.spice` includes the three children's files above its `.subckt`. signoff flattens the
schematic, merges parallel devices and drops shorted ones, and compares it with Magic's flat extraction as
12 devices and 8 ports. For that the children's schematics hold only kit devices, so their estimated wire
capacitors were removed. Each dummy finger ties drain, source and gate by li to a p-tap beside it, so all its
terminals are on vss; the extracted netlist keeps the dummies (`X.. vss vss vss vss`), and LVS drops them.
R_L sits in an n-well tied to vdd, so that its third terminal extracts as vdd, as in the schematic. LVS
compares resistors by their two ends only, so this matters for simulation rather than for the match.

After extraction the nets between the cells keep their own names (drain_p, drain_n), so benches can probe
`v(xdut.xcore.drain_p)`. Nets inside a child take the instance's name as a prefix (`xgm_source_p`). Under the
layout fault LVS fails, and drain_p is still named, from its label in the top cell.

## Layout fault

`tests/faults/quad_lo_phase.patch` wires the first q1 unit of the quad, two fingers that share one gate
contact, to lo_n. Applied by hand to a copy and rebuilt with `$PYTHON_EXE layout/core.py`, it passes DRC and
fails LVS (7 nfet_01v8 in the layout against 6 in the schematic, parallel ones merged). The core's gain on that faulty extraction was 2.68 dB
at tt and 1.24 dB at ff_hot_low_supply, still above the core row's 0 dB, so only LVS catches it. In this
layout the smallest gate contact serves two fingers, so the fault moves two fingers of eight, not one.

## Failures met

The first arrangement had met1 over the full height of every strip. drain_p then carried 42 fF of wiring,
19 fF of it to the IF strips beside the quad's source strips and 8 fF to the gm sources, and the core gave
2.35 dB at ff_hot_low_supply. With met1 over half of each strip (gm sources excepted) it is 29 fF and 2.48 dB.

In the first arrangement both LO buses ran straight under the quad, and lo_p (the lower bus, next to the drain buses) extracted
12.7 fF against 10.3 fF for lo_n. The buses now change places between the two blocks, lo_p through a met1 jog
and lo_n through a met3 jog, and extract 11.7 and 11.5 fF.

The KLayout deck found psdm 0.1 um apart between the two p-taps of the middle dummies. The taps now abut and
merge.

## Open points

- The gm gate buses are not balanced: gate_p, the lower one, extracts 12.4 fF against 10.9 fF for gate_n.
- The R_S groups leave empty space above them. Two rows of three units a side would bring the cell to about
  70 um wide.
- Mismatch was not simulated on the extracted core, and wire resistance is not extracted.
