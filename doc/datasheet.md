# rhizo-mixer datasheet

rhizo-mixer is a double-balanced active down-conversion mixer for the receiver of a low-power 2.4 GHz radio,
on SKY130 at 1.8 V. A resistively degenerated NMOS gm pair drives an NMOS switching quad into a parallel RC
load, and a differential-to-single-ended buffer with a source follower delivers the IF at if_out. The RF and
LO are AC-coupled inside the IP, which also sets the quad's LO common mode. The conversion gain holds within
1.2 dB from -40 to 85 C without trim, because the gm pair is biased from a weighted sum of a rising current
(a beta multiplier) and a falling one (a threshold reference). The IP has no logic and no control pins.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | 0 V, and the substrate |
| rf_p, rf_n | input | RF, differential, AC-coupled through 2 pF a side to the gm gates, which sit at about 0.78 V (tt) |
| lo_p, lo_n | input | LO, differential, AC-coupled through 2 pF a side to the quad gates, biased through 5 kohm from the LO common mode (1.30 V at tt) |
| if_out | output | IF, single-ended, from a source follower; 0.98 V DC at tt into the grounded 1 kohm load |

The DC levels are the operating point of the mixer bench at tt (`signoff sim signoff/rhizo_mixer.toml mixer
--corner tt`, extracted core).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Process | tt, ss and ff devices; res_high_po and cap_mim_m3_1 at their high corner with ss and low corner with ff |
| RF | 2.5 GHz from a 50 ohm differential source (25 ohm a leg) |
| LO | 2.4 GHz, 0 dBm, from a 50 ohm differential source |
| IF | 100 MHz |
| IF load | 1 kohm parallel 2 pF, returned to ground or AC-coupled through 10 nF |

Source levels follow one convention throughout: 0 dBm is 632 mVpp differential open-circuit, so -10 dBm is
200 mVpp and -30 dBm is 20 mVpp. The conversion gain is the single-ended IF at if_out over the differential RF
at the gm gates, inside the coupling capacitors. At tt the gates see 0.915 of the open-circuit source voltage
at 2.5 GHz (the model's `gate_ratio` in the CI run below), so the gain from the source's open-circuit voltage
is 0.77 dB lower. Every gain in this datasheet
is the worse of the two loads, as the specification's rows take it, unless a load is named.

## Characteristics

Every figure in this table comes from one CI run, `.ci/run` on a clean clone of commit 32a2a9b with an empty
HOME and a PATH whose `python3` is the system's, which ran `signoff run signoff/rhizo_mixer.toml` (verdict SIGNOFF PASS). The source column says what was
simulated. "Extracted core" means the whole circuit with mixer_core from its extraction and the bias blocks,
gm_bias, lo_bias and the IF buffer from their schematics, which signoff prints as "on the schematic" because
not every cell is drawn. A mismatch entry gives the least and the greatest of its 10 samples.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_cold_high_supply | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 8.28 dB | 8.97 dB | 6.78 dB | 5.93 dB | 9.64 dB | extracted core |
| Conversion gain, 10 mismatch samples | at least 3 dB | 8.18 to 8.35 dB | 8.85 to 9.07 dB | 6.70 to 6.82 dB | 5.85 to 5.97 dB | not run | extracted core |
| Gain spread, -40 to 85 C | at most 1.2 dB | 0.30 dB | 0.25 dB | 0.30 dB | 0.46 dB | 0.21 dB | extracted core |
| Gain spread, 10 mismatch samples | at most 1.2 dB | 0.26 to 0.34 dB | 0.22 to 0.29 dB | 0.25 to 0.34 dB | 0.41 to 0.51 dB | not run | extracted core |
| Gain at 200 mVpp less small-signal gain | within 1 dB | -0.35 dB | -0.69 dB | -0.20 dB | -0.21 dB | -0.70 dB | extracted core |
| Headroom yield, 40 mismatch samples | at least 38 of 40 | not run | 40 of 40 | not run | not run | not run | extracted core |
| Bias current error 10 us after the supply settles, 1 us and 1 ms ramps | at most 1 % | 0.0000 % | 0.0000 % | 0.0000 % | 0.0000 % | 0.0000 % | extracted core |
| Supply current, grounded load | at most 6.5 mA | 4.04 mA | not run | not run | not run | not run | extracted core |
| Model gain against the transistors | within 0.5 dB | 0.003 dB | 0.017 dB | 0.022 dB | 0.027 dB | 0.018 dB | model, against the extracted core |
| Phase margin, threshold reference loop | at least 45 deg | 65.3 deg | 59.8 deg | 68.4 deg | 69.2 deg | 58.5 deg | schematic |
| Phase margin, gm_bias replica loop | at least 45 deg | 113.4 deg | 111.3 deg | 115.2 deg | 115.2 deg | 111.2 deg | schematic |
| Beta multiplier's positive loop gain | at most 0.9 | 0.355 | 0.340 | 0.376 | 0.377 | 0.338 | schematic |
| Noise figure, DSB, estimate from .noise (stretch) | at most 15 dB | 17.9 dB | not run | not run | not run | not run | extracted core |
| Noise figure at 27 C, DSB, estimate from .noise (the project's stretch row) | at most 15 dB | 17.9 dB | 18.4 dB | 17.4 dB | 17.6 dB | not run | extracted core |
| Gain spread (stretch) | at most 0.6 dB | 0.30 dB | 0.25 dB | 0.30 dB | 0.46 dB | 0.21 dB | extracted core |

Every binding row is met. The noise figure misses its stretch figure at every corner. The locked corners are tt (1.8 V, 27 C),
ss_cold (slow devices, high-resistance and high-capacitance passives, 1.62 V, -40 C), ff_hot (fast devices,
low-resistance and low-capacitance passives, 1.98 V, 85 C) and ff_hot_low_supply (as ff_hot at 1.62 V). The
project adds ss_cold_high_supply (as ss_cold at 1.98 V). Rows with one corner follow the specification, which
gives the supply current and the noise at tt and the headroom at ss_cold. The project's noise row takes the
four locked corners' process, supply and passives at the specification's 27 C. The supply current with the
AC-coupled load, which carries no DC, is the IP's own, 3.11 mA at tt.

The model's own figures in the same run:

| Model figure | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_cold_high_supply |
|---|---|---|---|---|---|
| Gain | 8.27 dB | 8.99 dB | 6.76 dB | 5.91 dB | 9.66 dB |
| Gain spread, -40 to 85 C | 0.29 dB | 0.24 dB | 0.27 dB | 0.43 dB | 0.18 dB |
| Gain spread, rising share alone | 0.40 dB | 0.35 dB | 0.16 dB | 0.33 dB | 0.22 dB |
| Input P1dB | -4.97 dBm | -7.67 dBm | -2.91 dBm | -2.92 dBm | -7.71 dBm |
| Noise figure, DSB, estimate from .noise, at the corner's temperature | 18.0 dB | 18.0 dB | 18.2 dB | 18.3 dB | 17.8 dB |
| gm bias current | 71.0 uA | 51.3 uA | 97.9 uA | 96.4 uA | 52.4 uA |
| Switching factor against 2/pi | 0.857 | 0.871 | 0.835 | 0.834 | 0.871 |

Every gain in these tables is read by a single-bin DFT over 10 to 20 ns of a transient that starts from the
operating point, with the line through the window's ends taken out. The benches preset the IF buffer's two
couplings with switches that open at 3.5 ns and start the RF at 4 ns. Long runs of the ten samples of the
settling bench at ff_hot_low_supply (-40 C) and ss_cold, 300 ns on both loads, put every window within
0.020 dB of the gain at the run's end at -30 dBm and at the 200 mVpp level, the window mostly reading high
(`doc/notes/mismatch-settling.md`).

## Gain against temperature and supply

![Gain against temperature](plots/gain_vs_temperature.png)

The plot shows the gain from -40 to 85 C at each process and supply, on the worse load. It and the curves
below were made on commit 4d6aff5, before gm_bias's gate feed went from 10 to 2.5 kohm, before the DFT took
out the window's drift and before the benches preset the IF buffer's couplings. At tt those changes moved the
transistor gain from 8.24 to 8.27 dB, the model's from 8.31 to 8.28 dB and the spread from 0.31 to 0.30 dB.
The error column of the table below is the model against the old DFT (0.072 dB at tt, against 0.003 dB in the
CI run above). The lines are the
model, with the falling share (solid) and with the rising share alone scaled to the same current at 27 C
(dashed). The points are the spread bench on the transistors, with the extracted core. Both come from
`make datasheet` on commit 4d6aff5, which runs `signoff sim sweeps/datasheet.toml model spread --corner
{tt,ss,ff}_{1v62,1v80,1v98} --samples 0`. The passives follow the process (high with ss, low with ff). Each run
also runs the mixer bench's own deck at 27 C and compares the model with it.

| Corner | Model gain at 27 C | Transistors at 27 C | Error | Model spread | Rising share alone | Transistor spread |
|---|---|---|---|---|---|---|
| tt, 1.62 V | 7.93 dB | 7.86 dB | 0.073 dB | 0.32 dB | 0.44 dB | 0.35 dB |
| tt, 1.80 V | 8.31 dB | 8.24 dB | 0.072 dB | 0.28 dB | 0.40 dB | 0.31 dB |
| tt, 1.98 V | 8.63 dB | 8.55 dB | 0.072 dB | 0.24 dB | 0.36 dB | 0.26 dB |
| ss, 1.62 V | 9.27 dB | 9.18 dB | 0.090 dB | 0.24 dB | 0.35 dB | 0.26 dB |
| ss, 1.80 V | 9.57 dB | 9.48 dB | 0.090 dB | 0.18 dB | 0.28 dB | 0.19 dB |
| ss, 1.98 V | 9.82 dB | 9.73 dB | 0.090 dB | 0.19 dB | 0.22 dB | 0.21 dB |
| ff, 1.62 V | 6.15 dB | 6.10 dB | 0.058 dB | 0.44 dB | 0.33 dB | 0.45 dB |
| ff, 1.80 V | 6.57 dB | 6.52 dB | 0.058 dB | 0.34 dB | 0.23 dB | 0.36 dB |
| ff, 1.98 V | 6.91 dB | 6.85 dB | 0.057 dB | 0.27 dB | 0.16 dB | 0.29 dB |

The gain rises by 0.55 to 0.76 dB from 1.62 to 1.98 V, most of it in the buffer (4.48 to 4.90 dB at tt on
the AC-coupled load). The falling share flattens the curves at tt and ss and steepens them at ff,
where the gain at a fixed bias current falls fastest when hot. At ss the curves are bowed with their peak near
27 C, so the spread is set by the cold end, which the falling share lifts. The worst spread is 0.44 dB with the
falling share (ff, 1.62 V) and 0.44 dB without it (tt, 1.62 V), so the share moves the worst case from one
corner to another rather than lowering it. The next section derives the weighting.

## Bias currents and the weighting

![Bias currents](plots/bias_currents.png)

Both currents come from the model's bias runs in the same `make datasheet` sweep, with the outputs held at
their receivers' input levels. Between -40 and 85 C, relative to their values at 27 C, they move as follows
(slope is the change over the range divided by 125 K).

| Process, 1.8 V | Rising, 13 fingers, at 27 C | Rising slope | Falling, 1 finger, at 27 C | Falling slope | Sum at 27 C | Sum slope |
|---|---|---|---|---|---|---|
| tt | 66.2 uA | +2458 ppm/K | 4.83 uA | -1259 ppm/K | 71.0 uA | +2205 ppm/K |
| ss, high R | 56.5 uA | +2446 ppm/K | 4.46 uA | -1257 ppm/K | 61.0 uA | +2176 ppm/K |
| ff, low R | 80.8 uA | +2484 ppm/K | 5.40 uA | -1252 ppm/K | 86.2 uA | +2250 ppm/K |

### Rising current

The beta multiplier holds a 1:1 PMOS mirror over a 1:32 NMOS pair, and the difference of the two gate-source
voltages stands across R. In weak inversion that difference is U_T ln 32, independent of the devices, so

I_rise = U_T ln(32) / R, and d ln I_rise / dT = 1/T - alpha_R.

The kit's res_high_po body has tc1 = 514 ppm/K and tc2 = 1.22 ppm/K2 about 30 C, which average to about
+500 ppm/K over -40 to 85 C, and its contact head (under 1 % of R here) has none. At 300 K this gives
3330 - 500 = +2830 ppm/K. In strong inversion the current goes as 1/(mu R^2), and with mu falling as T^-1.5
the slope would be about 5000 - 1000 = +4000 ppm/K. The pair runs at 150 mV across R, in moderate inversion, and
the kit's models give +2446 to +2484 ppm/K, below the weak-inversion figure. We have not split that difference
into its terms. The slope hardly moves with the process corner, as the formula suggests, because the process
changes mu and R but not U_T.

### Falling current

The threshold reference holds M1's gate-source voltage across its resistor, so

I_fall = V_GS1 / R, and d ln I_fall / dT = (dV_GS1/dT) / V_GS1 - alpha_R.

With the falling slope of -1259 ppm/K at tt and alpha_R = +500 ppm/K, V_GS1 must fall by 760 ppm/K of itself.
At 9.7 uA in 74 kohm, V_GS1 is about 0.72 V, so it falls by about 0.55 mV/K. At M1's current density
(w = 4 um, l = 1 um) the threshold's fall is partly offset by the mobility's, which raises the overdrive that
the current needs. A wider M1 steepens the falling current (w = 8 um gave -1420 ppm/K,
`doc/notes/bias-currents.md`) but costs phase margin in the reference's loop.

### Weighting

The gm bias current is I_gm = 13 I_rise,finger + 1 I_fall,finger, where each finger is one 5 uA output of its
reference. Its slope is the current-weighted mean of the two slopes:

alpha_gm = (I_rise alpha_rise + I_fall alpha_fall) / (I_rise + I_fall) = (66.2 x 2458 - 4.83 x 1259) / 71.0
= +2205 ppm/K at tt.

The bias slope that the gain needs at each corner follows from two figures of the `weighting` block bench,
which holds the gm bias at a fixed current from the bench: the gain's own slope S_T at a fixed current, and
its sensitivity S_I to the current (dB per unit of ln I). The gain stays flat to first order when
alpha_gm = -S_T / S_I. From `doc/notes/gm-bias-weighting.md` (the weighting bench at 75 uA on the extracted
core):

| Corner | S_T | S_I | Required alpha_gm | Falling share that would give it |
|---|---|---|---|---|
| tt | -0.0077 dB/K | 3.90 dB | +1980 ppm/K | 12.9 % |
| ss_cold | -0.0096 dB/K | 3.62 dB | +2640 ppm/K | -4.8 % |
| ff_hot | -0.0104 dB/K | 4.09 dB | +2540 ppm/K | -2.2 % |
| ff_hot_low_supply | -0.0114 dB/K | 4.04 dB | +2830 ppm/K | -9.9 % |

The share x of falling current that gives a required slope solves (1 - x) alpha_rise + x alpha_fall =
alpha_gm, with alpha_rise = +2460 and alpha_fall = -1260 ppm/K. Only tt asks for a positive share. The other
corners ask for a small negative one, which a sinking output of the threshold reference could give but which
would steepen tt. One weighting must serve every corner. The first-order residual over the 125 K range is
S_I (alpha_gm - alpha_required) x 125 K at each corner, and its worst case is smallest, 0.22 dB, near a 1.5 %
share. The references' outputs come in whole 5 uA fingers, so the choice lies between no falling finger
(worst residual 0.24 dB, at tt) and one in fourteen (6.8 % at tt, worst residual 0.31 dB, at
ff_hot_low_supply; +0.11, -0.20, -0.17 and -0.31 dB at the four corners). The design keeps one falling finger,
as the specification's paired rising and falling currents ask. On the whole circuit the two choices end with
the same worst case: the model's worst spread over the nine process and supply corners is 0.44 dB either way
(the table above), where the falling share helps at tt (0.28 against 0.40 dB at 1.8 V) and costs at ff (0.44
against 0.33 dB at 1.62 V). A smaller falling finger of about 1 uA would reach the 1.5 % share.

## Gain against LO level and IF frequency

![Gain against LO level](plots/gain_vs_lo_level.png)

![Gain against IF frequency](plots/gain_vs_if_frequency.png)

Both come from `make datasheet` on commit 4d6aff5, on the transistors with the extracted core:
`signoff sim sweeps/datasheet.toml lo_level --corner tt` (and `--corner ff_hot_low_supply`) and
`signoff sim sweeps/datasheet.toml if_frequency --corner tt`, with `--samples 0`.

| LO level | -6 dBm | -4.5 dBm | -3 dBm | -1.5 dBm | 0 dBm | +1.5 dBm | +3 dBm |
|---|---|---|---|---|---|---|---|
| Gain at tt | 5.59 dB | 6.55 dB | 7.31 dB | 7.87 dB | 8.24 dB | 8.48 dB | 8.64 dB |
| Gain at ff_hot_low_supply | 2.13 dB | 3.36 dB | 4.43 dB | 5.28 dB | 5.90 dB | 6.32 dB | 6.58 dB |

The specification's gain rows hold at a 0 dBm LO. At ff_hot_low_supply the gain falls below 3 dB for an LO
weaker than about -4.9 dBm, so there the LO must not fall more than about 4.9 dB below its nominal
0 dBm.

| IF | 50 MHz | 75 MHz | 100 MHz | 125 MHz | 150 MHz | 175 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|
| Gain at tt | 9.03 dB | 8.64 dB | 8.24 dB | 7.83 dB | 7.36 dB | 6.80 dB | 6.20 dB |

The gain falls by 2 dB from 100 to 200 MHz. The IF node's pole is at 249 MHz at tt (204 MHz at ss, 315 MHz
at ff, from the model's IF impedance measured with the LO running), and the buffer's pole at X and the
follower's output pole add to it.

## Compression

![Compression](plots/compression.png)

| Figure at tt | Transistors, extracted core | Model |
|---|---|---|
| Input P1dB, at the source | -4.75 dBm | -4.98 dBm |
| Input P1dB, at the gm gates | 334 mVpp | 326 mVpp |
| Gain at 200 mVpp less small-signal gain | -0.30 dB (mixer bench) | -0.36 dB |

The transistor curve is `signoff sim sweeps/datasheet.toml compression --corner tt --samples 0`, and the model's
is from its run at tt, 1.8 V in the same sweep. The model fits an odd polynomial (first, third and fifth order
in amplitude) to the core's large-signal runs (with the buffer as its load) and to the buffer's own, each up to
2 dB of compression, and composes the two. Both put the 1 dB point on the AC-coupled load. At the sweep's other
corners the model's input P1dB is -3.9 to -4.0 dBm at ff and -6.4 to -6.5 dBm at ss. The transistor runs read the gain
over a 10 to 20 ns window. Against 200 ns runs at tt that window reads within 0.012 dB up to -5 dBm, 0.05 and
0.08 dB low at 0 dBm and 0.18 and 0.31 dB low at +4 dBm (grounded and AC-coupled), because a large RF moves the
IF path's DC and the buffer's input coupling takes hundreds of nanoseconds to follow
(`doc/notes/mismatch-settling.md`). The P1dB at tt, between -5 and -4 dBm, moves by little, and the curve's top
is not settled.

## Noise

The double-sideband noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in transient. The noise bench runs the whole mixer with its LO for the conversion
gain and the LO's amplitude at the quad gates, then holds the quad gates at 17 phases of that LO from 0 to pi.
At each phase it takes the gm devices', R_S's and the gate feed's noise at 2.5 GHz, where the source's 25 ohm a
leg shunts the feed and the gm devices' 1/f noise is gone, and carries it to the IF through the quad's
steering. R_L's, the buffer's and the bias blocks' noise is taken at the 100 MHz IF and averaged in power over
the phases. The source's noise reaches the IF in both sidebands through the gate ratio and the running mixer's
gain.

The quad is counted element by element in two parts. Its part at the IF is the square of each element's mean
density at if_out over the LO period, the noise that stays at the IF. Its folded part is the variance over the
period of each element's current at the IF ports at 2.5 GHz, which the LO's harmonics fold down to the IF. At
the LO's peak a conducting quad device is a cascode whose channel noise leaves through the capacitance of the
quad's source node, so the quad puts several times the source's noise power across the IF ports at 2.5 GHz.
The figure in the tables below is this estimate. Beside it the bench prints a bound (`nf_dsb_bound_db`), which
counts the whole mean square of each element's current at 2.5 GHz in place of its variance. Both take the
2.5 GHz transfer for every harmonic of the LO and hold each phase as a quasi-static state.
`doc/notes/noise-estimate.md` gives the method and its known-answer tests.

| At 27 C | tt | ss_cold | ff_hot | ff_hot_low_supply |
|---|---|---|---|---|
| Noise figure, DSB, estimate | 17.90 dB | 18.43 dB | 17.43 dB | 17.57 dB |
| Upper bound under the same assumptions | 19.25 dB | 19.88 dB | 18.67 dB | 18.80 dB |
| Estimate from every other phase (9) | 17.90 dB | 18.43 dB | 17.43 dB | 17.56 dB |
| Running mixer's gain, grounded load | 8.63 dB | 9.61 dB | 7.17 dB | 6.39 dB |
| LO amplitude at the quad gates, peak differential | 285 mV | 288 mV | 281 mV | 281 mV |
| Share of the circuit's own noise: gm devices | 29.9 % | 29.8 % | 29.1 % | 28.8 % |
| R_S | 8.1 % | 7.9 % | 8.0 % | 7.8 % |
| gate feed | 0.05 % | 0.03 % | 0.07 % | 0.07 % |
| quad, at the IF | 20.4 % | 18.9 % | 22.3 % | 21.4 % |
| quad, folded from the LO's harmonics | 8.7 % | 9.6 % | 8.5 % | 8.3 % |
| R_L | 9.7 % | 10.2 % | 9.0 % | 9.1 % |
| IF buffer | 23.1 % | 23.6 % | 22.9 % | 24.5 % |
| bias blocks and the rest | 0.05 % | 0.04 % | 0.08 % | 0.10 % |

These are the noise bench's figures in the CI run on 32a2a9b, at each locked corner's process, supply and
passives with the temperature at 27 C (the project's stretch row `noise_figure_corners`). The gm devices and
the quad give close to 30 % each, and the buffer about a quarter. Two thirds of the quad's share is its noise
at the IF while the LO crosses, which is long because a 0 dBm LO puts only 285 mV peak differential on its
gates. Every corner misses the specification's stretch figure of 15 dB, and so does every bound. The estimate
sits 0.3 dB below the earlier arithmetic, which averaged the quad's IF density in power and so let the noise
around the LO's harmonics reach the IF through the 100 MHz transfer (18.2 dB at tt in the CI run on fc00f7a).
The estimate held in one quad state, before that, read 18.9 dB at tt.

The model uses the same arithmetic on its own decks (the core held at the same phases with a 0.37 pF stand-in
for the buffer, and the buffer alone) and gives 18.00 dB at tt in the same run (bound 19.32 dB), 0.1 dB above
the bench. It sets the source against its own gain on the grounded load, takes the buffer's gain and noise on
ideal drive, and feeds the bias from ideal currents. At its other corners it runs at the corner's own
temperature (17.8 to 18.3 dB).

The estimate leaves out:

- correlation between phases, between sidebands and between a quad element's two parts, as every part is
  added in power;
- the spectral shape of the gm stage's, the quad's and the source's noise around the LO's harmonics, which is
  taken as white at its 2.5 GHz level;
- the quad's transfer at the LO's second harmonic and above, which is taken as its transfer at 2.5 GHz;
- a change of sign over the period in a quad device's transfer, which the bound covers and the estimate does
  not;
- the time-varying small signal itself, as each phase is a quasi-static held state with the quad gates on ideal
  sources, so the LO source's and lo_bias's feed noise is not counted;
- the IF buffer's nonlinearity and its response to the LO feedthrough.

## Model

The model is one command bench, `python3 -m rhizo.model`, run at every corner by the sign-off. At the corner it
simulates each block alone and forms

gain = 2/pi x k_sw x Gm x |Z_IF| x |A_buffer A_follower|

for the grounded and the AC-coupled load, and takes the worse, as the mixer bench does.

| Stage | How the model measures it | tt, 1.8 V |
|---|---|---|
| Bias currents | beta multiplier and threshold reference alone, outputs held, swept from -40 to 85 C | 66.2 and 4.83 uA |
| Weighting | the output fingers read from the netlist | 13 and 1 |
| Gm | gm_bias and the core with the quad held, AC at 2.5 GHz into IF ports held at their DC | 3.63 mS |
| Switching factor k_sw | the core with the LO running at 0 dBm, IF ports held, IF current against 2/pi Gm | 0.857 |
| Z_IF | the core with the LO running and the buffer on its IF ports, driven by a 100 MHz current | 924 ohm, pole at 249 MHz |
| Buffer and follower | if_buffer alone at 100 MHz on each load | +4.71 and -1.66 dB (AC-coupled) |

The tt column is the model's run in the CI run on 32a2a9b. The block runs are plain decks in `benches/model`,
with the gm_bias, lo_bias and core lines once in `biased_core.inc`, and the model runs them on the corner's
models and cells with the points of each run in a small data file.

The bench runs the mixer bench's own deck beside these blocks in the same run folder, and prints the
difference as `gain_error_db`, which the specification holds within 0.5 dB at every corner. It also prints the
gain at six temperatures with the design's weighting and with the rising share alone, the input P1dB and the
noise estimate. `doc/notes/model-if-impedance.md` explains why the IF impedance is taken with the LO running.

## Layout

![mixer_core layout](plots/mixer_core.png)

The gm pair, the bleed, the quad and the RC load are drawn by `layout/core.py` and placed in one cell,
`mixer_core`, 87.1 by 89.7 um, with the pair and the quad in common centroid and the bleed pair mirrored about
the centre line. Every whole-circuit figure above uses its
extraction (capacitance only). The bias blocks, gm_bias, lo_bias and the IF buffer are simulated from their
schematics with estimated wire loads on the gm gates.

## What this datasheet does not cover

- Wire resistance in the core, because the extraction is capacitance only.
- Mismatch of the extracted core's own devices beyond what the mismatch rows simulate (10 samples at the four
  locked corners).
- IF frequencies outside 50 to 200 MHz, and LO levels outside -6 to +3 dBm. The LO and IF curves ran at tt,
  and the LO curve at ff_hot_low_supply too.
- Periodic noise. Both noise figures are estimates from `.noise` with the quad held at phases of the LO, and
  the Noise section lists what they leave out.
- Long runs of the mismatch samples at tt, ff_hot and the spread's middle temperatures. The settled-window runs
  cover ff_hot_low_supply at -40 C and ss_cold, on both loads.
