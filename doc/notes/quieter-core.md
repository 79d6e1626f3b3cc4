# A quieter core: bleed, quad width and LO drive

The gm pair now carries twice its old current (0.85 mA a side at tt) in twice the width (150 um) on half
the degeneration (37 ohm), so its Gm doubles to about 7.6 mS. A PMOS current source into each quad source
node takes a quarter of that current, so the quad carries 0.64 mA a side. R_L is halved to 535 ohm and C_L
doubled to 0.4 pF, so the core's gain stays where the 200 mVpp row allows and the IF pole stays near
250 MHz. The bleed's gate comes from a replica diode in gm_bias, and a copy of it feeds the replica's mid
node, so the replica still sets the whole gm side at the quad's density. Both shares come from the same
weighted gm current (a 9:3 split of the input mirror), so the quad's share stays fixed over temperature.

## Bleed

Each side's bleed is four 6 um fingers of pfet_01v8 at L 0.15 on R_B, four 9.8 kohm res_high_po units in
parallel (2.45 kohm, 0.5 V at 0.2 mA). The resistor sets the current and most of its noise, about that of a
0.4 mS device. Each bleed device sits in its own n-well tied to its source. The replica diode in gm_bias is
one finger on one unit, so it carries a quarter of one side's bleed, and its gate-drain tie closes the loop
that sets `bleed_gate`.

The share was set by the 200 mVpp row's floor under the quad current. The mixer bench now prints
`signal_ratio`, the peak signal current of one gm side at 50 mV on its gate (Gm from gm_bias's replica, on
its own source voltage) over that side's quad current. It must stay at or below 0.8 at the cold,
high-resistance corner (ss_cold), where each quad side would otherwise cut off on the RF troughs.

| Bleed share | signal_ratio, ss_cold | Gain tt / ss_cold / ff_hot_low_supply | Delta tt / ss_cold | NF at tt | -6 dBm LO gain, ff_hot_low_supply |
|---|---|---|---|---|---|
| half | 1.08 | 8.40 / 9.09 / 5.83 dB | -0.48 / -0.84 dB | 15.70 dB | 2.42 dB |
| a third | 0.85 | 8.71 / 9.62 / 6.14 dB | -0.44 / -0.86 dB | 15.66 dB | 2.05 dB |
| a quarter | 0.74 | 8.72 / 9.62 / 5.96 dB | -0.43 / -0.84 dB | 15.74 dB | 1.54 dB |

All rows have the 60 um quad and today's IF buffer. The first row is commit b4c9e7f, the others the same
tree with the input mirror's split changed, each run with `signoff sim signoff/rhizo_mixer.toml mixer noise
--corner tt,ss_cold,ff_hot_low_supply --samples 0 --schematic` and the LO-level deck at ff_hot_low_supply. A
two-thirds share was also tried and is not listed, because its replica copy ran out of headroom and the gm
current fell by 15 %.

The noise figure hardly moves with the share. With less bleed the quad's own noise grows, but the higher quad
current lowers its source impedance against the gm drains' capacitance, so more signal reaches the IF and the
buffer's share falls. The trial in the plan, with ideal bleed sources at a fixed fraction, gave 0.75 dB for
half of each side. We took a quarter, which meets the floor (0.74 at ss_cold) at equal noise.

Two sizing faults showed on the way. With 3 um fingers on 11 kohm units and the body at vdd, the replica's
Vsg at ss, -40 C (1.14 V) left its NMOS sink in the input mirror at 86 mV of Vds, in triode, and the bleed
came out 10 % low there. Wider fingers (6 um), the body at the source, and 0.5 V rather than 0.58 V across R_B
leave that sink 63 mV of margin at ss_cold (`signoff sim signoff/rhizo_mixer.toml mixer --corner ss_cold
--schematic` on 7106b9a).

## Quad width and the LO range

The plan expected a narrower quad to switch more sharply, because a lower quad current would allow it. With a
quarter bled the quad carries more current than before (0.64 mA a side against 0.43 mA), so a narrower quad
only raises its overdrive, and a wider one switches a weak LO better until its drain capacitance costs more
than it gives. lo_bias's replica was scaled with the quad each time.

| Quad device | Bleed | Gain tt / ff_hot_low_supply at 0 dBm | -6 dBm LO gain, ff_hot_low_supply | NF at tt |
|---|---|---|---|---|
| 30 um | half | 8.27 / 5.33 dB | | 15.87 dB |
| 40 um | half | 8.41 / 5.67 dB | | 15.73 dB |
| 60 um | half | 8.40 / 5.83 dB | 2.42 dB | 15.70 dB |
| 90 um | half | 8.20 / 5.71 dB | 2.68 dB | 15.80 dB |
| 60 um | a quarter | 8.72 / 5.96 dB | 1.54 dB | 15.74 dB |
| 80 um | a quarter | 8.66 / 6.05 dB | 2.13 dB | 15.74 dB |
| 100 um | a quarter | 8.53 / 6.00 dB | 2.36 dB | |
| 120 um | a quarter | 8.38 / 5.89 dB | 2.41 dB | |

The runs are those of the table above, with the width changed. We took 80 um (sixteen fingers of 5 um), which
gives the most gain at ff_hot_low_supply with a 0 dBm LO.

## LO amplifier

An LO amplifier was not built. The first supply sum below left about 1.6 mA at tt below the specification's
6.5 mA before the buffer grew, and the rebuilt buffer took 0.9 mA of it. A class-A stage that doubles the swing on the quad gates needs a tail of
about 1.7 mA for the 60 um quad's 0.2 pF a phase (finding R50), and so about 2.3 mA for the 80 um quad, more
at the lowest-bias corner. The weak-LO row stays missed instead (below).

## Weak-LO row

The project's row `weak_lo_gain` asks for 3 dB of gain with a -6 dBm LO at every locked corner (finding R29).
ff_hot_low_supply binds, where the gm bias runs 1.36 times its tt value and a 0 dBm LO leaves 6.4 dB. The
three recorded attempts, each in its own file under `doc/notes/weak-lo/` and named by the row's
`out_of_reach`, are the bleed's share (half bled gave 2.42 dB, but past the 200 mVpp floor), the quad's width
(up to 2.41 dB at 120 um with a quarter bled), and the rebuilt buffer's gain at ff (2.40 dB on the extracted
core in CI). The supply leaves no room for an LO amplifier. The row reads 2.40 dB and stays in
`signoff/pending`.

## Faults met on the way

| What failed | Cause | Fix |
|---|---|---|
| The extracted core read signal_ratio 0.80 at ss_cold against 0.75 on the schematic, and id_ratio 0.961 | gm_bias's replica was one 37.5 um device and the pair one 150 um device in the schematic, while the pair is drawn as 6.25 um fingers, which carry about 7 % less per um at ss, -40 C | The pair and the replica are written as 6.25 um fingers (m=24 and m=6), so the replica matches the drawn pair: 0.755 on the extracted core |
| The bleed reference's NMOS sink in gm_bias sat at 41 mV of margin at ff_hot_low_supply, after the fix above | The bleed replica's Vsg and the drop on R_B leave little room under bleed_gate | The input mirror's fingers went from 20 to 40 um at L 4, 87 mV of margin |
| The loops bench stopped at every corner | Its probe of gm_bias had no load for the new bleed_gate port | The probe loads bleed_gate with 0.1 pF and the doubled gm gates with 0.3 pF each; the replica loop keeps 121 deg or more |
| The datasheet's LO curve ran -6 dBm alone | The weak-LO row's `lo_steps = 1` applies to every run of its bench | The curve is a bench of its own, `lo_curve` in `sweeps/datasheet.toml`, on the same deck |

## Supply

`benches/blocks/supply.sp` gives every block its own supply source at the operating point, with the grounded
load (`signoff sim signoff/rhizo_mixer.toml supply --corner tt,ss_cold,ff_hot,ff_hot_low_supply --samples 0
--schematic`). The first sum, on 7106b9a with the earlier buffer, set the room for the buffer and the LO drive.
The second is on f802cf2, with the rebuilt buffer.

| Block, mA | tt, first | tt | ss_cold | ff_hot | ff_hot_low_supply |
|---|---|---|---|---|---|
| references | 0.22 | 0.22 | 0.16 | 0.29 | 0.29 |
| gm_bias | 0.42 | 0.42 | 0.30 | 0.59 | 0.57 |
| mixer_core (gm pair, bleed included) | 1.69 | 1.69 | 1.19 | 2.37 | 2.25 |
| IF buffer, own | 1.62 | 2.54 | 1.70 | 3.67 | 3.45 |
| grounded load | 0.93 | 0.93 | 0.72 | 1.12 | 0.82 |
| total | 4.89 | 5.80 | 4.07 | 8.05 | 7.37 |

lo_bias draws nothing from vdd of its own (its current comes from the references). The specification's
supply row is judged at tt, where 0.7 mA is left, too little for an LO amplifier's tail. Each gm side carries
0.85 mA at tt, of which the bleed takes 0.21 mA, and the buffer's follower sinks 1.06 mA.
