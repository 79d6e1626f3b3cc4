# Gain margin of the core and buffer

## Design

The core keeps the first circuit's gm pair (75 um at L 0.35 um, 0.43 mA a side at tt, six 448 ohm units of
R_S a side) and its bias. The quad is now 60 um at L 0.25 um, R_L is 1.07 kohm and C_L stays at 0.2 pF. The
IF buffer's pair sits in isolated p-wells with each body at its source, its degeneration is 420 ohm and its
tails carry 14 times the buffer bias. The estimated wire loads are unchanged (30 fF at each quad source).

| Device | Size | Reason |
|---|---|---|
| gm pair | 75 um / 0.35 um, twelve fingers of 6.25 um | unchanged; gm_bias's replica is a 1/2 copy |
| R_S | six res_high_po 5.73 x 6.63 um a side (448 ohm each) | unchanged |
| quad | four 60 um / 0.25 um, twelve fingers of 5 um each (drawn) | output resistance, see below |
| R_L | res_high_po 5.73 x 17.6 um (1.07 kohm at tt) | gain; quad Vds 0.46 V at ff, 1.62 V, 85 C |
| C_L | cap_mim_m3_1 10 x 10 um (0.2 pF) | unchanged |
| buffer pair | 300 um / 0.15 um, body at source | removes the bend at ff_hot |
| buffer degeneration | res_high_po 5.73 x 6.13 um (420 ohm) | linear range at ss, -40 C |
| buffer tails | 210 um / 1.5 um (14 x ibias, 0.35 mA at tt) | linear range at ss, -40 C |
| buffer bias diode and replica copy | 15 um / 1.5 um | mirror matching |
| follower sink | 480 um / 1.5 um (32 x ibias) | mirror matching |

With the quad at L 0.25 um, gm_bias's replica quad device (`xmq`) must have the quad's length too. It is now
60 um at L 0.25 um, half of one side's quad width, as the replica is half of one gm side (see
`bias-matching.md`).

## Results

Each figure is from `signoff sim signoff/rhizo_mixer.toml BENCH --corner C --samples 0 -j 2` on the
schematic, with the corner named in the row. These runs were made on the first circuit's bias blocks, before
the matched bias and the drawn core came in, so the README's table has the figures of the circuit as it stands. The gain is the worse load's and the spread is the worse of
both loads over -40 to 85 C.

| Corner | gain_db (mixer) | spread_db (spread) | gain_delta_db (mixer) | supply_ma (mixer) |
|---|---|---|---|---|
| tt | 8.17 | 0.26 | -0.31 | 3.66 |
| ss_cold | 8.70 | 0.24 | -0.72 | 2.50 |
| ff_hot | 6.68 | 0.41 | -0.17 | 5.14 |
| ff_hot_low_supply | 5.67 | 0.30 | -0.20 | 4.31 |
| ss_cold_high_supply | 9.92 | 0.36 | -0.62 | 3.13 |

The first circuit gave 5.75, 6.13, 4.29, 3.14 and 7.56 dB at the same corners. The headroom bench
(`headroom --corner ss_cold --samples 4`) passes every sample, with the gm and quad devices 134 to 216 mV
above Vdsat and if_out at 0.730 to 0.739 V. Over 10 mismatch samples (`mixer --corner
ff_hot_low_supply,tt --samples 10`), and with the bias currents' present mismatch, the gain spans 5.03 to
5.72 dB at ff_hot_low_supply and 7.16 to 8.35 dB at tt. The four crossings of `crossings.md` that are not
corners here were run with the mixer bench (`signoff sim sweeps/crossings.toml mixer --corner ... --samples 0`).
The lowest gain there is 5.48 dB (ff, high R and C, 1.62 V, 85 C) and the largest compression -0.50 dB (ss,
low R and C, 1.62 V, -40 C). The `startup` bench at tt and ss_cold with both ramps gives 0.0013 % or less, and
the `noise` bench at tt gives 18.95 dB DSB, against 20.4 dB before and the stretch row's 15 dB.

## Where ff_hot_low_supply lost its gain

The `chain` bench splits the gain of the first circuit (grounded load, with the AC-coupled load's follower
after the slash):

| Corner | Core (dB) | Buffer, IF nodes to X (dB) | Follower (dB) | Total (dB) |
|---|---|---|---|---|
| tt | 3.07 | 4.45 | -1.39 / -1.78 | 6.13 / 5.75 |
| ff_hot_low_supply | 2.20 | 2.90 | -1.68 / -1.98 | 3.42 / 3.14 |

Of the 2.6 dB lost against tt, the buffer took 1.55 dB, the core 0.87 dB and the follower 0.2 to 0.3 dB.
The buffer loses through its PMOS mirror, whose output conductance is 0.69 mS at ff, 1.62 V, 85 C against
0.46 mS at tt, as `if-buffer-mirror-conductance.md` describes.

To split the core, the quad was held in one state (LO gates at the LO common mode plus and minus 0.3 V from
DC sources, in a scratch deck) and the RF-to-IF gain read by `.ac`. That static gain at 100 MHz is 9.62 dB at
tt and 9.44 dB at ff_hot_low_supply, with the IF pole at 255 and 309 MHz. The pole costs 0.72 and 0.52 dB at
100 MHz. Without the buffer it lies at 578 and 708 MHz, so the buffer pair's input, through its 2 pF coupling,
adds about 0.4 pF to each IF node, twice C_L. Against the static gain times 2/pi, the switching lost 2.6 dB at
tt and 3.3 dB at ff_hot_low_supply. That 0.7 dB is the core's share of the loss at the weak corner, and it
is not the IF pole.

The switching loss came from the quad's output conductance. While the LO crosses, both devices of a pair
conduct, and their common source is a virtual ground for the differential IF, so each device loads its IF
node with its gds. With the LO at its common mode, the IF node impedance was 628 ohm at tt against R_L's
854 ohm (each quad device 0.21 mS), and 493 ohm at ff_hot_low_supply (0.35 mS). A 0 dBm LO keeps the quad
near that state for a large part of each period. The loss grows with temperature and with R_L, so it also
caused most of the core's fall at hot that the weighting had to absorb.

## Options tried

Unless a signoff command is named, each row comes from a scratch copy of the cells with one change, run
through ngspice with the header that `signoff sim` writes for the corner (the same models, options and
start-up file; a copy of the unchanged first circuit gave the signoff `chain` figures to three decimals). The
decks were `benches/blocks/chain.sp` extended to both loads, `benches/mixer.sp` and `benches/spread.sp`,
measured with `rhizo.post`. Figures are the AC-coupled load's gain unless marked.

| Change from the first circuit | tt (dB) | ff_hot_low_supply (dB) | Other figures |
|---|---|---|---|
| none | 5.75 | 3.14 | spread 0.90 (ff_hot) and 0.73 dB (ff_hot_low_supply), `spread` |
| C_L removed | 5.93 | 3.25 | |
| follower coupling 2 to 4 pF | 5.98 | 3.40 | |
| buffer pair 300 to 200 um | 6.21 | 3.53 | |
| cwire_dp and cwire_dn removed | 6.03 | 3.39 | |
| R_L x 1.25 (l 17.6 um) | 7.17 | 4.40 | |
| R_L x 1.5 (l 21.4 um) | 8.20 | 5.24 | spread at ff_hot 1.51 dB |
| R_L x 1.5, quad 72 um / 0.18 um | 8.75 | 6.67 | spread 0.33 dB (ff_hot), compression -0.94 dB (ss_cold) |
| R_L x 1.5, quad 60 um / 0.25 um | 8.89 | 6.83 | spread 0.28 dB (ff_hot), compression -0.98 dB (ss_cold) |
| R_L x 1.5, quad 100 um / 0.25 um | not run | 6.45 | spread 0.22 dB (ff_hot) |
| R_L x 1.25, quad 72 um / 0.18 um | 7.60 | 5.51 | compression -0.76 dB (ss_cold) |
| R_L x 1.25, quad 48, 60, 80 um / 0.25 um | 7.79, 7.70, 7.50 | 5.64, 5.63, 5.49 | |
| R_L x 1.25, quad 60 um / 0.30 and 0.35 um | 7.42, 7.09 | 5.25, 4.80 | |
| R_L x 1, quad 72 um / 0.18 um | 6.07 | 3.95 | |

R_L alone raised the gain but steepened its fall at hot, because the quad's conductance loads a larger R_L
harder, and the ff_hot spread broke the row. A longer quad removes that. L 0.25 um gave the most gain at
W 48 to 60 um, and beyond L 0.25 um the quad's capacitance at the gm drains cost more than its output
resistance gave. We took 60 um at L 0.25 um with R_L x 1.25 (`mixer` and `spread` at the five corners gave
5.66 dB at ff_hot_low_supply and spreads of 0.13 to 0.34 dB). Its compression at ss_cold was -0.78 dB, and the
next changes traded gain for linear range in the buffer:

| Buffer change, on top of the last kept row | ss_cold compression (dB) | ff_hot_low_supply (dB) | tt (dB) |
|---|---|---|---|
| kit widths, MIM units, mirrors at L 1.5 um (signoff `mixer`) | -0.85 | 5.87 | 7.94 |
| tails 10 to 12 x ibias (signoff `mixer`) | -0.73 | 5.81 | 7.97 |
| tails 14 x ibias instead of 12 | -0.65 | 5.75 | not run |
| R_L 1.0 kohm instead of tails 12 x | -0.77 | 5.33 | 7.42 |
| pair body at source | -0.92 | 6.36 | 8.77 |
| and degeneration 420 ohm | -0.81 | 5.77 | 8.20 |
| or degeneration 470 ohm | -0.75 | 5.44 | 7.86 |
| degeneration 420 ohm, tails 14 x (signoff `mixer`, kept) | -0.72 | 5.67 | 8.17 |

## Capacitance budget at the quad sources

`mixer --corner ff_hot_low_supply --samples 0` with cwire_dp and cwire_dn both set to the value below in a
working copy of `gm_pair.spice` (the committed value is 30 fF):

| Capacitance a side (fF) | 0 | 30 | 100 | 200 | 240 | 260 |
|---|---|---|---|---|---|---|
| gain_db | 5.90 | 5.67 | 5.14 | 4.38 | 4.09 | 3.94 |

The gain falls by 7.6 mdB per fF at ff_hot_low_supply. It stays at 4 dB up to about 250 fF a side, which
leaves 220 fF for the drawn drain_p and drain_n wires and whatever else extraction adds there beyond the
estimate. The worst of the 10 mismatch samples above stands 0.64 dB lower, so keeping 4 dB in every sample
at today's bias mismatch allows about 165 fF a side. That figure will move with the bias currents' matching.

## The bend at ff_hot

A scratch deck ran the whole mixer at ff_hot from -40 to 85 C in 2.5 C steps (grounded load, `option temp`
inside the deck, an operating point and a transient at each step, gain split as in `chain`). In the first
circuit the core fell smoothly, but the buffer's gain rose by 34 to 40 mdB per step from -17.5 to -2.5 C,
against 18 to 26 mdB below and 10 to 15 mdB above, which put a peak of 5.44 dB at -2.5 C above a dip of
5.40 dB at -17.5 C.

No device left saturation or crossed between weak and strong inversion there. The cause was the buffer
pair's body effect. Its sources sit at the tail's Vds, 0.25 to 0.40 V above vss, and the tail's Vds rises
with temperature. At ff, near Vbs = -0.288 V the model's gmbs of each pair device falls by a quarter within
about 2 K (0.79 to 0.58 mS at -13 and -10 C, `.op` in a scratch deck), so the degenerated pair gains Gm in a
step. A small-signal `.ac` with the quad held static shows a 0.12 dB step between -12.5 and -10 C. In the
running mixer the IF and LO ripple on the sources spread that step over about 15 K.

With each pair device in an isolated p-well and its body at its own source (and the common-mode replica's
pair device likewise), Vbs is zero and the step is gone. The same fine grid on the final circuit gives a
gain that falls monotonically at ff_hot, from 7.32 dB at -40 C to 6.90 dB at 85 C, by 3 to 12 mdB per 2.5 C.
A slight flattening of the buffer's rise near -5 C remains (7 mdB per step against 10 to 13 mdB around it).

## Buffer mirrors

The bias diode `xmb` feeds the tails and the follower sink. Each mirror's share of its current's sigma is
(gm/I) * A_VT * sqrt(1/A_1 + 1/A_2), with A_VT about 3.4 mV*um for nfet_01v8. At the first circuit's 2.5 um2
diode and L 0.5 um, it was 2.8 % for the tails and 2.7 % for the sink at tt. The diode and the replica copy
are now 15 um at L 1.5 um (22.5 um2) at the same W/L, the tails 315 um2 and the sink 720 um2. With gm/I of
13.1 /V at tt, 17.8 /V at ss_cold and 10.1 /V at ff_hot (operating point of the whole circuit), the tails'
share is 0.97 %, 1.32 % and 0.75 %, and the sink's 0.95 %, 1.29 % and 0.73 %. The PMOS mirror of the
common-mode replica sets a DC level only and was left as it was.

## Drawable passives

Every res_high_po in gm_pair, rc_load, lo_bias and if_buffer now has a kit width, and every cap_mim_m3_1 is
a unit of at most 30 by 30 um (if_buffer's and lo_bias's 2 pF capacitors are two units of 22.35 or
22.63 um, `m=2 mult=2`). Each new length keeps the simulated resistance at tt within 1 ohm. We counted the
contact head as the kit's model has it, one series term of 345.8 ohm*um / (W + 0.156 um) for the whole
resistor together with the body's 325 ohm per square over L + 0.247 um, and checked it with an `.op` on both
forms of each resistor. The architecture's kit figures give the head at each end, which would count it twice.

| Resistor | Old W x L (um) | New W x L (um) | R at tt |
|---|---|---|---|
| xrt | 1 x 32.06 | 1.41 x 45.66 | 10.8 kohm |
| xrbp, xrbn, xrfb | 1 x 152.68 | 0.69 x 104.99 | 50.0 kohm |
| xrdeg | 4 x 3.11 | 5.73 x 6.13 | 420 ohm (was 356) |
| xrxy | 2 x 23.42 | 1.41 x 16.17 | 4.0 kohm |
| xrg | 1 x 7.14 | 1.41 x 10.51 | 2.70 kohm |
| xro | 1 x 56.06 | 1.41 x 79.51 | 18.6 kohm |

## Not run

The loops bench was not run (it holds the bias blocks alone, which were not changed here). The spread was
not run over mismatch samples, the crossings were not run with the spread or headroom benches, and the
headroom bench ran 4 samples, not the row's 40.
