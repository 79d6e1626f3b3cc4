# Layout of mixer_core

`layout/core.py` draws the gm pair, the bleed sources, the switching quad and the RC load from layers with
`klayout.db`, one function a cell, and places them in `mixer_core` with the wires between them (`make layout`,
which writes `build/gds/mixer_core.gds`). The cell is 87.1 by 89.7 um (7815 um2) inside a p-tap ring on vss,
against 112.0 by 53.0 um (5933 um2) before the core was resized for the bleed. The picture in
`doc/plots/mixer_core.png` is made by `layout/plot.py` from that GDS.

## Floorplan

From the bottom up, R_S fills the width of the cell in two rows, the gm row sits centred over it, the bleed
PMOS pair sits between the gm drain buses and the quad, and the load sits on top. R_B stands in two columns
beside the quad and the load, one a side, mirrored about the centre line. Doubling the gm pair and R_S made the
old arrangement, with R_S in one row on both sides of the fingers, about 210 um wide, so R_S moved under the
fingers and the cell became about square.

| Cell | Arrangement |
|---|---|
| gm_pair | 24 fingers a device of 6.25 by 0.35 um, in units of two around a shared drain, ABBA over 24 units with a shorted dummy at each end. 12 R_S units a side in two rows of 12, A and B as a checkerboard, vss heads facing each other under one met1 bar and source heads on met2 buses at the top and bottom. One met3 strap a column joins both rows' buses to the gm source buses. A p-tap on vss runs between R_S and the fingers. The drain buses change places at the row's middle. |
| bleed | One PMOS a side, 4 fingers of 6 by 0.15 um (S D S D S), each in its own n-well with an n-tap at both ends tied by li to the outer source strips, so the body sits at src_p or src_n. Each device sits under its drain strap, so its drain adds only a short met2 bus and a via stack. 4 R_B units a side (1.41 by 42.3 um) in a column in an n-well tied to vdd, source heads on the src bus at the bottom and vdd heads with the n-tap at the top. |
| switch_quad | Two blocks of 16 fingers a device (5 by 0.25 um), q1 with q2 on drain_p and q4 with q3 on drain_n, each in units of two around a shared IF strip, ABBA with lo_p as A in both blocks. The two LO buses change places between the blocks. Shorted dummies at both ends of each block. |
| rc_load | 2 R_L units a side, ABBA, in an n-well tied to vdd, between two columns of two stacked 10 by 10 um MIM units. Each column's units share one met3 bottom plate, which rises to the vdd bar above them, and their top plates are joined on met4 and drop to the IF bar. |
| mixer_core | The quad sits over the middle of the gm fingers and the load over the quad. One met3 strap a net joins the gm drain bus, the bleed device's drain bus and the quad's drain bus, mirrored about the centre. The vdd bar runs across the top from one R_B column to the other. |

The sizes are constants at the top of the script.

| Constant | Value |
|---|---|
| GM_FINGER_W, GM_FINGERS, GM_L | 6.25 um, 24 a device, 0.35 um |
| RS_W, RS_L, RS_UNITS | 5.73 um, 6.63 um, 12 a side |
| BLEED_FINGER_W, BLEED_FINGERS, BLEED_L | 6 um, 4 a device, 0.15 um |
| RB_W, RB_L, RB_UNITS | 1.41 um, 42.3 um, 4 a side |
| QUAD_FINGER_W, QUAD_FINGERS, QUAD_L | 5 um, 16 a device, 0.25 um |
| RL_W, RL_L, RL_UNITS | 5.73 um, 17.6 um, 2 a side |
| CL_SIZE, CL_UNITS | 10 um square, 2 a side |

Every diffusion strip has li and contacts over its whole height, but met1 only over the share that starts at
the end it leaves from (half, in `REACH_QUAD`, `REACH_GM` and `REACH_BLEED`), so that neighbouring strips'
met1 barely overlaps. The gm sources keep met1 over their whole height, because li resistance there would add
to R_S and the extraction, which gives capacitance only, would not show it.

## Ports

| Port | Metal | Place |
|---|---|---|
| gate_p, gate_n | met2 | left and right ends of the gm gate buses |
| lo_p, lo_n | met2 | left and right ends of the quad's lower LO bus |
| if_p, if_n | met2 | left and right ends of the quad's IF buses |
| bleed_gate | met2 | left end of the bleed gate bus, under the drain_p side's R_B column |
| vdd | met1 | left end of the vdd bar, on the drain_p side's R_B column |
| vss | met1 | the tap ring |

drain_p and drain_n are also labelled on their met3 straps in the top cell, without a pin. The bleed gate bus
runs under both R_B columns, although only its left end is a pin, so that it lies alike over drain_p and
drain_n.

## Extraction

These are the wiring capacitances (`Cw`) that Magic extracts, summed over every other net, from the extraction
of `signoff run signoff/mixer_core.toml -j 2 --out build/so_core3` (633.3 fF of wiring in all). Diffusion is
not included. It is carried by the devices' ad and as, and shared strips hold less of it than the schematic's
values say.

| Net | Wiring now (fF) | Before the resize (fF) |
|---|---|---|
| drain_p, drain_n | 50.6, 50.6 | 29.5, 29.2 |
| if_p, if_n | 54.3, 55.0 | 34.2, 35.0 |
| lo_p, lo_n | 23.5, 23.2 | 17.9, 17.7 |
| gate_p, gate_n | 25.1, 21.3 | 12.4, 10.9 |
| src_p, src_n | 13.5, 13.5 | |
| bleed_gate | 13.1 | |

Most of the growth at the quad sources comes with the fingers. Of drain_p's 50.6 fF, 12.2 fF is to the gm
sources beside the drain strips, 10.1 fF to the LO gate stubs, 9.9 fF to the IF strips and 4.6 fF to
drain_n. The bleed adds about 4 fF a side (2.6 fF to its source strips and 1.5 fF to its gate bus). By the
architecture's 7.6 mdB/fF at the weakest corner, the 21 fF more than before is worth about 0.16 dB there.

The core's own gain, from `benches/core_alone.sp` on ideal bias with gm_bias's replica stack and bleed diode,
was run with `signoff sim signoff/mixer_core.toml core_alone --corner tt,ss_cold,ff_hot,ff_hot_low_supply`
(`--out build/ca2`, and with `--schematic`, `--out build/ca2_sch`). The extracted figures are the same as the
core_gain row of the sign-off run above.

| Corner | Extracted (dB) | Schematic (dB) | Difference (dB) |
|---|---|---|---|
| tt | 5.86 | 6.02 | -0.16 |
| ss_cold | 5.66 | 5.91 | -0.25 |
| ff_hot | 5.96 | 6.07 | -0.11 |
| ff_hot_low_supply | 5.73 | 5.84 | -0.11 |

The whole circuit, `signoff sim signoff/rhizo_mixer.toml mixer --corner tt --samples 0`, with the extracted
core (`--out build/x_ext_final`) and with `--schematic` (`--out build/x_sch_final`), gives these figures.

| Figure at tt | Extracted core | Schematic |
|---|---|---|
| gain_db (worse load, AC-coupled) | 8.551 dB | 8.728 dB |
| gain_grounded_db | 8.901 dB | 9.079 dB |
| id_gm_ua, id_quad_ua | 826.9, 620.5 uA | 846.0, 640.5 uA |
| id_ratio | 0.981 | 1.003 |
| signal_ratio | 0.615 | 0.596 |

The extracted core loses 0.18 dB at tt. Part of that is the gm current, 2 % below the replica's. The drawn gm
device is 24 fingers of 6.25 um, while the schematic's and the replica's are single devices of 150 and
37.5 um, and the kit's model gives narrower fingers less current at the same bias (7 % less at ss, -40 C,
for 24 x 6.25 um against one 150 um device at a Vgs of 0.75 V and a Vds of 0.4 V without degeneration, in a
one-off ngspice deck).
The bleed takes a fixed current, so the quad carries the whole shortfall. At ss_cold the same run on the
extracted core (`--corner ss_cold,ff_hot,ff_hot_low_supply --out build/x_ext_corners`) gives an id_ratio of
0.961 and a signal_ratio of 0.801, against 1.006 and 0.753 on the schematic (`--out build/x_sch_ss`).
Writing gm_bias's replica in the drawn finger widths would close the gap. This change leaves gm_bias as
it is.

## What LVS needed

`cells/mixer_core.spice` includes the four children's files above its `.subckt`. signoff flattens the
schematic, merges parallel devices and drops shorted ones, and compares it with Magic's flat extraction as
16 devices and 9 ports. Each dummy finger ties drain, source and gate by li to a p-tap beside it, so all its
terminals are on vss; the extracted netlist keeps the dummies (`X.. vss vss vss vss`), and LVS drops them.
R_L and R_B sit in n-wells tied to vdd, so that their third terminal extracts as vdd, as in the schematic.
LVS compares resistors by their two ends only, so this matters for simulation rather than for the match. The
bleed PMOS extracts with its bulk on its own well, `xbl_src_p` or `xbl_src_n`, which is its source.

After extraction the nets between the cells keep their own names (drain_p, drain_n), so benches can probe
`v(xdut.xcore.drain_p)`. Nets inside a child take the instance's name as a prefix (`xgm_source_p`,
`xbl_src_p`). Under the layout fault LVS fails, and drain_p is still named, from its label in the top cell.

## Layout fault

`tests/faults/quad_lo_phase.patch` wires the first q1 unit of the quad, two fingers that share one gate
contact, to lo_n. Its hunk was moved to the script's new line numbers and plants the same bug. Applied to a
copy and rebuilt with `$PYTHON_EXE layout/core.py`, it passes DRC and fails LVS (7 nfet_01v8 in the layout
against 6 in the schematic, parallel ones merged), as the sign-off run above reports. The fault now moves two
fingers of sixteen. It was not simulated on the present sizes, and the fault's entry names LVS, which
catches it whatever the gain does.

## Failures met

On the present sizes, the first drawing failed two of Magic's rules, and the KLayout deck passed both.

- The latch-up rule LU.2 flagged the middle of the gm row, more than 15 um from any p-tap, because the row now
  sits about 30 um above the ring with dummies only at its ends. A p-tap strip on vss between R_S and the gm
  source buses, joined to the ring at both ends, cleared it.
- The wide-metal rule met4.5a flagged the 2 um met4 link that first joined the top plates of a side's two
  stacked C_L units. The plates are now joined across their whole width.

With the gm drain buses straight, drain_n (the upper bus) extracted 50.6 fF against 49.5 fF for drain_p,
most of the difference being 2.0 fF against 0.6 fF to the bleed gate bus above it. The buses now change
places at the row's middle, drain_p through a met2 jog and drain_n through a met3 one over the shared source
strip there, and the bleed gate bus runs symmetrically, which gives 50.6 fF on each. Moving the bleed band
0.6 um further from the gm drain buses saved 0.2 fF a side, so it stayed 0.8 um from them.

On the first sizes, met1 over the full height of every strip gave drain_p 42 fF in place of 29 fF, and LO
buses running straight under the quad gave lo_p 12.7 fF against 10.3 fF for lo_n. Those fixes stand.

## Open points

- The gm gate buses are not balanced: gate_p, the lower one, extracts 25.1 fF against 21.3 fF for gate_n.
  They could change places at the row's middle as the drain buses do.
- Wire resistance is not extracted. The R_S source buses are 0.7 um met2 across 83 um, joined by a met3
  strap every column, and carry the gm current against R_S of 37 ohm.
- The bleed band is mostly empty between the two PMOS devices, and so is the space beside the gm row.
- Mismatch was not simulated on the extracted core.
