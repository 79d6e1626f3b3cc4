# Bias current matching

## What failed

In the first circuit every bias current followed the beta multiplier's core, whose NMOS pair was 0.7 um2 a
device at an IR drop of 80 mV (tt). Over 40 mismatch samples at tt the gm pair's current had a sigma of 11.4 %,
and at 0.43 mA a side the gain moves by 3 to 4 dB per unit of ln(I). At ff, 1.62 V, 85 C four of ten samples
fell below 3 dB (2.55 to 3.18 dB).

## Design

The error of the gm pair's current has five groups of terms, and each now has its own area.

| Term | First circuit | Now |
|---|---|---|
| Beta multiplier NMOS pair | 1:4, w=2 l=0.35, 80 mV across R | 1:32, w=16 l=2.5 (40 um2) and 32 copies, 150 mV across R |
| Beta multiplier PMOS mirror | 1:1, 8 um2 a device | 1:1, 512 um2 a device (four w=32 l=4 fingers) |
| Output mirrors | w=4 l=0.5 fingers of 5 uA | w=32 l=4 fingers of 5 uA (gm 13, buffer 5, LO 10) |
| Threshold reference | 74 kohm, w=4 l=0.5 mirror, 2 output fingers | same mirror, 1 output finger (weighting 13:1) |
| gm_bias replica | 1/6 of one gm side (w=12.5, one R_S unit), fed directly | 1/2 of one gm side (w=37.5, three R_S units), fed through a 1:3 NMOS mirror and a 1:1 PMOS mirror |

The beta multiplier's M1 now runs in moderate inversion at K = 32. A large K keeps 150 mV across the resistor
while M1 stays near weak inversion, and there the loop passes on only about half of the PMOS mirror's ratio error
(in strong inversion at K = 4 it doubles it). The current's temperature slope moved from +2790 to +2460 ppm/K,
and its process spread at 27 C narrowed (ss_cold's process and passives give 0.84 of tt, ff_hot's 1.23, against
0.79 and 1.31 before).

The pfet_01v8 decides the area. Its Vsg at ss, -40 C is already about 1.22 V at low density, so its gm/Id
cannot be lowered, and the matching has to come from area at W/L = 8 a 5 uA finger. The threshold reference's
mirror was left at w=4 l=0.5, because w=8 l=1 lowered the pole at vp and left 40 deg of loop margin at
ss_cold_high_supply. With one output finger its own sigma is large (7 %), but it is 7 % of the gm bias.

The gm_bias replica against one side of the gm pair sets a floor. The pair's own device (26 um2) gives 0.66 %,
and the replica at 1/6 of a side gave 1.6 %. A replica at 1/2 of a side needs three times the current, and the
cell keeps its interface (about 71 uA in for 0.43 mA a side) by tripling the weighted current inside. This costs
0.43 mA of supply current (3.92 mA at tt against 3.52 mA) and 0.30 % of mirror error.

## Results

`signoff sim signoff/rhizo_mixer.toml bias_match --corner tt --samples 40` on this circuit, and the same bench on
the first circuit for comparison. The sigma is over the 40 samples, relative to their mean.

| Current | Nominal at tt (uA) | Sigma, tt | Sigma, ss_cold | Sigma, first circuit at tt |
|---|---|---|---|---|
| rise (gm output of the beta multiplier) | 66.2 | 0.73 % | 0.93 % | 12.7 % |
| fall (threshold reference) | 4.83 | 7.2 % | 8.3 % | 6.0 % |
| sum into gm_bias | 71.0 | 0.89 % | 1.21 % | 11.0 % |
| replica in gm_bias | 212.2 | 0.93 % | 1.27 % | 11.0 % (equal to the sum then) |
| gm pair, one side | 427.6 | 1.39 % | 1.80 % | 11.4 % |
| buffer bias | 25.4 | 0.85 % | 1.08 % | 13.6 % |
| LO bias | 50.7 | 0.77 % | 0.97 % | 12.5 % |

The ss_cold column is the same bench with `--corner ss_cold --samples 40`, taken against the nominal values
(46.4, 4.82, 51.3, 150.0, 302.4, 17.9 and 35.5 uA).

After the quad moved to L 0.25 um and R_L to 1.07 kohm, the bench was run again on the merged circuit
(`make bias-match`, with `--schematic` because the gm device is read by its instance name, and the same at
ss_cold). The sigmas moved by 0.01 % at most: the gm pair's side is at 1.40 % (tt) and 1.81 % (ss_cold), and the
README carries the whole table.

## Budget by term

Each device's current sensitivity to its threshold voltage (or to its resistance) was taken from the operating
point of the whole circuit with a 1 mV source in series with its gate (or 0.1 % in series with the resistor),
in a scratch copy of the cells (not kept). It was multiplied by the kit's sigma for that device, from its size
and the kit's matching constants (3.356 mV*um for nfet_01v8 with the kit's length and width factors,
5.856 mV*um for pfet_01v8, 2.06 %*um for the res_high_po body and 6.3 %*um^0.5 for its head), and the terms were
added in root sum. Figures are in percent of each current, one sigma, at tt.

| Term | gm pair | rise | buffer | LO |
|---|---|---|---|---|
| Beta multiplier NMOS pair (xmn1, xmn2) | 0.33 | 0.36 | 0.36 | 0.36 |
| Beta multiplier resistor | 0.09 | 0.10 | 0.10 | 0.10 |
| Beta multiplier PMOS mirror (xmp1, xmp2) | 0.48 | 0.52 | 0.52 | 0.52 |
| Own output mirror finger set | 0.16 | 0.17 | 0.28 | 0.20 |
| Threshold reference (R, M1, mirror, output) | 0.44 | | | |
| gm_bias input mirrors (xmd, xmk, xmpd, xmpo) | 0.30 | | | |
| Replica against one gm side (xmg, xm1, xmq) | 1.14 | | | |
| R_S copy against R_S | 0.11 | | | |
| Root sum | 1.41 | 0.67 | 0.70 | 0.67 |

The sum agrees with the 40 samples (1.41 against 1.39 % for the gm pair). The same method gives 9.6 % for the
first circuit, against 11.4 % measured, because its terms were large enough to be nonlinear. The replica term is
now the largest, and only a replica nearer the full side would lower it further.

## Passives

Every res_high_po is at a kit width and every cap_mim_m3_1 is an array of units of at most 30 by 30 um. Lengths
were derived from the kit's model, which puts one head of 346 ohm*um / (W + 0.16 um) in series with the body of
325 ohm/sq over (L + 0.25 um). A run of the model at tt gave 72.8 ohm at zero length for W = 5.73 um, one head
and not two.

| Cell | Device | Was | Now |
|---|---|---|---|
| beta_multiplier | xr | w=1 l=11 (4.0 kohm) | w=5.73 l=130 (7.4 kohm, the new value) |
| threshold_reference | xr | w=0.5 l=110 (74.1 kohm) | w=0.35 l=73.5 (74.1 kohm) |
| threshold_reference | xcc | 50 by 50 um (5.03 pF) | four units of 25 by 25 um (5.06 pF) |
| gm_bias | xcb, xci1, xci2 | 32 by 32 um (2.07 pF) | two units of 22.6 by 22.6 um each (2.07 pF) |

The rising current was set by the new resistor and the new pair, and the falling current stayed at 9.6 uA in
its core.

## Temperature slopes and weighting

`signoff sim signoff/rhizo_mixer.toml bias_temp --corner C`, with the 13:1 weighting (currents of 13 rising
fingers and 1 falling finger, ideal loads at 0.9 V):

| Corner | Rising at -40 / 27 / 85 C (uA) | Rising slope (ppm/K) | Falling at -40 / 27 / 85 C (uA) | Falling slope (ppm/K) |
|---|---|---|---|---|
| tt | 54.9 / 66.1 / 75.2 | +2459 | 5.12 / 4.73 / 4.39 | -1241 |
| ss_cold | 46.4 / 55.8 / 63.6 | +2475 | 4.73 / 4.37 / 4.05 | -1244 |
| ff_hot | 67.7 / 81.5 / 92.7 | +2461 | 5.73 / 5.30 / 4.92 | -1230 |
| ff_hot_low_supply | 66.1 / 79.9 / 91.2 | +2509 | 5.72 / 5.28 / 4.90 | -1238 |

The `weighting` bench was run at tt, ss_cold, ff_hot and ff_hot_low_supply
(`signoff sim signoff/rhizo_mixer.toml weighting --corner C`) on the new gm_bias and beta multiplier. Its gain
table was interpolated in ln(I) at -40, 27 and 85 C for each pair of finger counts, with the per-finger
currents above, in a scratch script (not kept), as for the first weighting in `gm-bias-weighting.md`.

| Rising : falling | gm bias at tt (uA) | Spread tt / ss_cold / ff_hot / ff_hot_low_supply (dB) | Gain at ff_hot_low_supply, 85 C (dB) |
|---|---|---|---|
| 10:2 | 60.3 | 0.08 / 0.18 / 0.56 / 0.68 | 2.98 |
| 11:1 | 60.6 | 0.12 / 0.14 / 0.45 / 0.72 | 3.13 |
| 11:3 | 70.1 | 0.18 / 0.21 / 0.90 / 0.97 | 3.26 |
| 12:2 (first circuit) | 70.5 | 0.11 / 0.15 / 0.81 / 1.00 | 3.38 |
| 13:1 (chosen) | 70.8 | 0.12 / 0.16 / 0.71 / 1.06 | 3.49 |
| 14:0 | 71.1 | 0.20 / 0.25 / 0.62 / 1.14 | 3.52 |

The gain in this table is on the grounded load alone. The AC-coupled load reads about 0.26 dB lower, so a
lower total current would fail the 3 dB row at ff_hot_low_supply. At about 71 uA the spreads differ by less than
0.1 dB between 11:3, 12:2 and 13:1. We took 13:1 because it keeps the most gain at the weakest corner and still
has a falling share. The spread bench (`signoff sim signoff/rhizo_mixer.toml spread --corner C --samples 0`)
gives 0.149 dB (tt), 0.256 dB (ss_cold), 0.713 dB (ff_hot) and 1.004 dB (ff_hot_low_supply). The first circuit
gave 0.733 dB at ff_hot_low_supply with the same bench. There the gain at 85 C stops rising above about 100 uA of
gm bias while the gain at -40 C still rises, so every weighting near 71 uA leaves about 1 dB. Whether the new
rising current or the buffer and LO bias that follow it cost the extra 0.27 dB was not split. This weighting is a
first cut, because the core is being retuned.

## Other checks

These runs were made on the first circuit's core and buffer (quad at L 0.15 um, R_L 800 ohm), before the
core change and the drawn core came in. They are kept as the record of the bias work; the README has the
figures of the circuit as it stands.

| Check | Command | Result |
|---|---|---|
| Start-up, every bias current (rise, fall, sum, buffer, LO, replica) | `startup --corner` all five `--at ramp=1e-6,1e-3` | worst 0.00064 % (ss_cold_high_supply, 1 us ramp) |
| Planted start-up fault, applied to a scratch copy | the same | 100 % at every corner and ramp |
| Threshold reference loop margin | `loops --corner` all five | 58.5 deg (ss_cold_high_supply) to 69.2 deg |
| gm_bias replica loop margin | the same | 94.6 to 96.1 deg |
| Beta multiplier positive loop gain | the same | 0.338 to 0.377 |
| Headroom, 40 samples at ss_cold | `headroom --corner ss_cold --samples 40` | 40 of 40, gm and quad margin 267 mV or more |
| Stacks at 1.52 V, ss_cold | `bias_match --corner ss_cold --samples 0 --at vdd=1.52,1.62` | gm pair current 1.8 % lower at 1.52 V, every bias core regulating |
| Gain, tt | `mixer --corner tt --samples 0` | 5.72 dB |
| Gain, ff_hot_low_supply | `mixer --corner ff_hot_low_supply --samples 0` | 3.16 dB |
| Gain, ff_hot_low_supply, 10 samples | `mixer --corner ff_hot_low_supply` | 2.97 to 3.41 dB, one of ten below 3 dB |

At ss_cold and 1.52 V the tightest regulating devices keep 121 mV (beta multiplier xmn2), 151 mV (threshold
reference M2) and 173 mV (gm_bias xmk) above Vdsat, from a scratch operating point of the whole circuit. After a
1 us ramp every bias current is within 1 % of its final value 0.7 to 1.2 us after the ramp ends (tt, ss_cold,
ff_hot and ss_cold_high_supply), from a scratch copy of the start-up deck (not kept), so no bias node is slower
than about 0.25 us.

The gain samples at ff_hot_low_supply now spread by 0.44 dB while the gm pair's current moves by 3.5 %, and the
lowest sample (2.97 dB) has a gm current 1 % above nominal. The rest of that spread comes from mismatch outside
the bias blocks (core, LO bias replica or buffer), which this work did not reach.

## On the extracted core

The `bias_match` bench used to read the gm device by its schematic instance name, so it ran the core from its
schematic and printed nothing for a sample whose references had not started. It now finds the gm fingers in
the run's netlist by the nets on their gates, sums each side, and prints `running` with every current in every
sample. `make bias-match` (`signoff sim signoff/rhizo_mixer.toml bias_match --corner tt,ss_cold --samples 40`,
extracted core) gives:

| Current | Mean at tt | Sigma at tt | Mean at ss_cold | Sigma at ss_cold |
|---|---|---|---|---|
| sum into gm_bias | 71.0 uA | 0.89 % | 51.3 uA | 1.21 % |
| gm_bias replica | 212 uA | 0.93 % | 150 uA | 1.27 % |
| gm pair, gate_p side | 416 uA | 1.74 % | 288 uA | 2.28 % |
| gm pair, gate_n side | 415 uA | 1.72 % | 288 uA | 2.25 % |

Every sample ran. The references, the replica and the outputs give the same figures as on the schematic, but
each gm side spreads more: 1.74 % at tt against 1.40 % for the schematic's single 75 um device. The extracted
side is twelve fingers of 6.25 um and six R_S units, each with its own mismatch draw. By area alone the
fingers and units average to the sigma of the schematic's single devices, so the kit's mismatch for the narrow
fingers or the R_S units is larger than their area predicts. We did not split the two further. The mean gm current is also 2 % lower than on the
schematic (416 against 425 uA).
