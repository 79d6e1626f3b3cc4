# Layout of mixer_core

`layout/core.py` draws the gm pair, the switching quad and the RC load from layers with `klayout.db`, one
function a cell, and places them in `mixer_core` with the wires between them (`make layout`, which writes
`build/gds/mixer_core.gds`). The cell is 112.0 by 53.0 um (5933 um2) inside a p-tap ring on vss. The
picture in `doc/plots/mixer_core.png` is made by `layout/plot.py` from that GDS.

## Arrangement

| Cell | Arrangement |
|---|---|
| gm_pair | 12 fingers a device of 6.25 by 0.35 um, in units of two around a shared drain, ABBA over 12 units with a shorted dummy at each end. Six R_S units a side beside the fingers, ABABAB on the left and BABABA on the right, source heads at the bottom on two met2 buses. Drains rise to two met2 buses of equal length on the edge that faces the quad. |
| switch_quad | Two blocks of 12 fingers a device (5 by 0.25 um), q1 with q2 on drain_p and q4 with q3 on drain_n, each in units of two around a shared IF strip, ABBA with lo_p as A in both blocks. Six lo_p and six lo_n gate contacts a block. The two LO buses change places between the blocks. Shorted dummies at both ends of each block. |
| rc_load | R_L A and B side by side in an n-well tied to vdd, with one 10 by 10 um MIM unit on each side, top plate down to its IF bar and bottom plate up to the vdd bar. |
| mixer_core | The quad sits over the middle of the gm fingers and the load over the quad. One met3 strap a net joins the gm drain buses to the quad's drain buses, and one a net joins the quad's IF buses to the load, mirrored about the centre. |

The sizes are constants at the top of the script:

| Constant | Value |
|---|---|
| GM_FINGER_W, GM_FINGERS, GM_L | 6.25 um, 12 a device, 0.35 um |
| RS_W, RS_L, RS_UNITS | 5.73 um, 6.63 um, 6 a side |
| QUAD_FINGER_W, QUAD_FINGERS, QUAD_L | 5 um, 12 a device, 0.25 um |
| RL_W, RL_L, RL_UNITS | 5.73 um, 17.6 um, 1 a side |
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

These are the wiring capacitances (`Cw`) that Magic extracts, summed over every other net, from
`signoff extract signoff/mixer_core.toml` on the sizes above. Diffusion is not included. It is carried by the
devices' ad and as, and shared strips hold less of it than the schematic's values say.

| Net | Wiring (fF) |
|---|---|
| drain_p, drain_n | 29.5, 29.2 |
| if_p, if_n | 34.2, 35.0 |
| lo_p, lo_n | 17.9, 17.7 |
| gate_p, gate_n | 12.4, 10.9 |

The quad sources carry about 29 fF of wire a side, against a budget of about 250 fF before the gain at
ff_hot_low_supply falls to 4 dB (`gain-margin.md`). The core's own gain on the extracted layout, from
`benches/core_alone.sp` (`signoff sim signoff/mixer_core.toml core_alone --corner tt,ss_cold,ff_hot,ff_hot_low_supply`),
is 6.03 dB at tt, 7.25 dB at ss_cold, 4.77 dB at ff_hot and 4.70 dB at ff_hot_low_supply, against the row's 2 dB.

On the first sizes (quad of 8 fingers of 7.5 um at L 0.15, R_L of 13.8 um) the drawn core cost 0.04 to 0.11 dB
against the bare schematic and gained 0.17 to 0.30 dB against the schematic with its wire estimates, mostly
because shared strips hold less diffusion on drain_p than the schematic's ad and as say. That comparison was
not repeated on the present sizes.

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
contact, to lo_n. Applied to a copy and rebuilt with `$PYTHON_EXE layout/core.py`, it passes DRC and fails LVS
(7 nfet_01v8 in the layout against 6 in the schematic, parallel ones merged). In this layout the smallest gate
contact serves two fingers, so the fault moves two fingers of twelve, not one. On the first sizes the core's
gain on the faulty extraction was 2.68 dB at tt and 1.24 dB at ff_hot_low_supply. It was not simulated on the
present sizes, and the fault's entry names LVS, which catches it whatever the gain does.

## Failures met

The first arrangement had met1 over the full height of every strip. drain_p then carried 42 fF of wiring,
19 fF of it to the IF strips beside the quad's source strips and 8 fF to the gm sources, and the core gave
2.35 dB at ff_hot_low_supply. With met1 over half of each strip (gm sources excepted) it is 29 fF and 2.48 dB
(first sizes).

In the first arrangement both LO buses ran straight under the quad, and lo_p (the lower bus, next to the drain buses) extracted
12.7 fF against 10.3 fF for lo_n. The buses now change places between the two blocks, lo_p through a met1 jog
and lo_n through a met3 jog, and extracted 11.7 and 11.5 fF on the first sizes.

The KLayout deck found psdm 0.1 um apart between the two p-taps of the middle dummies. The taps now abut and
merge.

## Open points

- The gm gate buses are not balanced: gate_p, the lower one, extracts 12.4 fF against 10.9 fF for gate_n.
- The R_S groups leave empty space above them. Two rows of three units a side would bring the cell to about
  70 um wide.
- Mismatch was not simulated on the extracted core, and wire resistance is not extracted.
