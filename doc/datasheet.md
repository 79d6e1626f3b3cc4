# rhizo-mixer datasheet

rhizo-mixer is a double-balanced active down-conversion mixer for the receiver of a low-power 2.4 GHz radio,
on SKY130 at 1.8 V. A resistively degenerated NMOS gm pair drives an NMOS switching quad into a parallel RC
load, with a quarter of the pair's current bled by PMOS sources at the quad's source nodes, and a
differential-to-single-ended buffer with a source follower delivers the IF at if_out. The RF and
LO are AC-coupled inside the IP, which also sets the quad's LO common mode. The conversion gain holds within
1.2 dB from -40 to 85 C without trim, because the gm pair is biased from a weighted sum of a rising current
(a beta multiplier) and a falling one (a threshold reference). The IP has no logic and no control pins.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | 0 V, and the substrate |
| rf_p, rf_n | input | RF, differential, AC-coupled through 4 pF a side to the gm gates, which sit at about 0.78 V (tt) |
| lo_p, lo_n | input | LO, differential, AC-coupled through 2 pF a side to the quad gates, biased through 5.8 kohm from the LO common mode (1.28 V at tt) |
| if_out | output | IF, single-ended, from a source follower; 0.93 V DC at tt into the grounded 1 kohm load |

The DC levels are the operating point of the mixer bench at tt (`signoff sim signoff/rhizo_mixer.toml mixer
--corner tt`, extracted core, commit 6e3e9d5).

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

Every figure in this table comes from one CI run, `.ci/run` on a clean clone of commit 7a4b71a with an empty
HOME and a PATH whose `python3` is the system's, which ran `signoff run signoff/rhizo_mixer.toml` (verdict
SIGNOFF OPEN, with the weak-LO row the one open item). The source column says what was simulated. "Extracted
core" means the whole circuit with mixer_core from its extraction and the bias blocks, gm_bias, lo_bias and
the IF buffer from their schematics, which signoff prints as "on the schematic" because not every cell is
drawn. A mismatch entry gives the least and the greatest of its 10 samples.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_cold_high_supply | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 8.42 dB | 8.62 dB | 7.45 dB | 6.41 dB | 9.57 dB | extracted core |
| Conversion gain, 10 mismatch samples | at least 3 dB | 8.24 to 8.59 dB | 8.40 to 8.81 dB | 7.29 to 7.61 dB | 6.24 to 6.58 dB | not run | extracted core |
| Gain spread, -40 to 85 C | at most 1.2 dB | 0.16 dB | 0.22 dB | 0.51 dB | 0.53 dB | 0.23 dB | extracted core |
| Gain spread, 10 mismatch samples | at most 1.2 dB | 0.12 to 0.21 dB | 0.18 to 0.27 dB | 0.44 to 0.56 dB | 0.44 to 0.58 dB | not run | extracted core |
| Gain at 200 mVpp less small-signal gain | within 1 dB | -0.29 dB | -0.49 dB | -0.20 dB | -0.22 dB | -0.44 dB | extracted core |
| Headroom yield, 40 mismatch samples | at least 38 of 40 | not run | 40 of 40 | not run | not run | not run | extracted core |
| Bias current error 10 us after the supply settles, 1 us and 1 ms ramps | at most 1 % | 0.0004 % | 0.0006 % | 0.0000 % | 0.0000 % | 0.0002 % | extracted core |
| Supply current, grounded load | at most 6.5 mA | 5.80 mA | not run | not run | not run | not run | extracted core |
| Model gain against the transistors | within 0.5 dB | 0.097 dB | 0.081 dB | 0.093 dB | 0.091 dB | 0.106 dB | model, against the extracted core |
| Phase margin, threshold reference loop | at least 45 deg | 65.3 deg | 59.8 deg | 68.4 deg | 69.2 deg | 58.5 deg | schematic |
| Phase margin, gm_bias replica loop | at least 45 deg | 125.7 deg | 128.4 deg | 122.0 deg | 121.3 deg | 128.9 deg | schematic |
| Beta multiplier's positive loop gain | at most 0.9 | 0.355 | 0.340 | 0.376 | 0.377 | 0.338 | schematic |
| Noise figure, DSB, estimate from .noise (stretch) | at most 15 dB | 14.94 dB | not run | not run | not run | not run | extracted core |
| Noise figure at 27 C, DSB, estimate from .noise (the project's stretch row) | at most 15 dB | 14.94 dB | 15.47 dB | 14.47 dB | 14.66 dB | not run | extracted core |
| Gain spread (stretch) | at most 0.6 dB | 0.16 dB | 0.22 dB | 0.51 dB | 0.53 dB | 0.23 dB | extracted core |
| Gain with a -6 dBm LO (the project's row) | at least 3 dB | 5.47 dB | 6.62 dB | 3.48 dB | 2.40 dB | not run | extracted core |

Every binding row of the specification is met. The project's weak-LO row misses at ff_hot_low_supply after
three recorded attempts and stands in `signoff/pending`. The noise figure meets the specification's stretch
figure at tt and misses it at ss_cold at 27 C, and the 14 dB aim is missed at every corner. The locked corners
are tt (1.8 V, 27 C), ss_cold (slow devices, high-resistance and high-capacitance passives, 1.62 V, -40 C),
ff_hot (fast devices, low-resistance and low-capacitance passives, 1.98 V, 85 C) and ff_hot_low_supply (as
ff_hot at 1.62 V). The project adds ss_cold_high_supply (as ss_cold at 1.98 V). Rows with one corner follow the
specification, which gives the supply current and the noise at tt and the headroom at ss_cold. The project's
noise row takes the four locked corners' process, supply and passives at the specification's 27 C. The supply
current with the AC-coupled load, which carries no DC, is the IP's own, 4.88 mA at tt.

The model's own figures in the same run:

| Model figure | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_cold_high_supply |
|---|---|---|---|---|---|
| Gain | 8.32 dB | 8.54 dB | 7.36 dB | 6.32 dB | 9.47 dB |
| Gain spread, -40 to 85 C | 0.14 dB | 0.19 dB | 0.53 dB | 0.55 dB | 0.23 dB |
| Gain spread, rising share alone | 0.23 dB | 0.30 dB | 0.43 dB | 0.44 dB | 0.16 dB |
| Input P1dB | -3.48 dBm | -6.23 dBm | -2.58 dBm | -2.73 dBm | -4.66 dBm |
| Noise figure, DSB, estimate from .noise, at the corner's temperature | 15.1 dB | 15.1 dB | 15.2 dB | 15.4 dB | 14.9 dB |
| gm bias current | 71.0 uA | 51.3 uA | 97.9 uA | 96.4 uA | 52.4 uA |
| Switching factor against 2/pi | 0.846 | 0.865 | 0.816 | 0.816 | 0.865 |

Every gain in these tables is read by a single-bin DFT over 10 to 20 ns of a transient that starts from the
operating point, with the line through the window's ends taken out. The benches preset the IF buffer's
couplings (input, follower and sink gate) with switches that open at 3.5 ns and start the RF at 4 ns. On the
rebuilt buffer, one 500 ns run of the settling bench at ss_cold on the AC-coupled load put the window within
0.003 dB of the gain at the run's end (`signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold
--samples 0 --at coupled=1`, on the tree of commit 6e3e9d5 with the sink-gate switch added), and the same run
at ff_hot_low_supply (85 C) within 0.005 dB. On the earlier circuit, long runs of the ten mismatch samples at
ff_hot_low_supply (-40 C) and ss_cold put every window within 0.020 dB of the settled gain at -30 dBm and at
the 200 mVpp level (`doc/notes/mismatch-settling.md`). Those sample runs were not repeated on this circuit.

## Gain against temperature and supply

![Gain against temperature](plots/gain_vs_temperature.png)

The plot shows the gain from -40 to 85 C at each process and supply, on the worse load. The lines are the
model, with the falling share (solid) and with the rising share alone scaled to the same current at 27 C
(dashed). The points are the spread bench on the transistors, with the extracted core. Both come from
`make datasheet` on commit 4c8ff34, which runs `signoff sim sweeps/datasheet.toml model spread --corner
{tt,ss,ff}_{1v62,1v80,1v98} --samples 0`. The passives follow the process (high with ss, low with ff). Each run
also runs the mixer bench's own deck at 27 C and compares the model with it.

| Corner | Model gain at 27 C | Transistors at 27 C | Error | Model spread | Rising share alone | Transistor spread |
|---|---|---|---|---|---|---|
| tt, 1.62 V | 7.81 dB | 7.90 dB | 0.091 dB | 0.22 dB | 0.33 dB | 0.24 dB |
| tt, 1.80 V | 8.32 dB | 8.42 dB | 0.097 dB | 0.14 dB | 0.23 dB | 0.16 dB |
| tt, 1.98 V | 8.73 dB | 8.83 dB | 0.100 dB | 0.14 dB | 0.16 dB | 0.13 dB |
| ss, 1.62 V | 8.73 dB | 8.83 dB | 0.102 dB | 0.19 dB | 0.30 dB | 0.22 dB |
| ss, 1.80 V | 9.15 dB | 9.27 dB | 0.112 dB | 0.18 dB | 0.19 dB | 0.18 dB |
| ss, 1.98 V | 9.49 dB | 9.61 dB | 0.120 dB | 0.23 dB | 0.16 dB | 0.23 dB |
| ff, 1.62 V | 6.58 dB | 6.66 dB | 0.083 dB | 0.55 dB | 0.44 dB | 0.53 dB |
| ff, 1.80 V | 7.16 dB | 7.24 dB | 0.084 dB | 0.54 dB | 0.43 dB | 0.52 dB |
| ff, 1.98 V | 7.60 dB | 7.69 dB | 0.086 dB | 0.53 dB | 0.43 dB | 0.51 dB |

The gain rises by 0.8 to 1.1 dB from 1.62 to 1.98 V, most of it in the buffer (4.00 to 4.57 dB at tt on the
AC-coupled load). At tt and ss the curves are bowed with their peak near 27 C, and the falling share lifts the
cold end. At ff the gain falls with temperature over the whole range, because the buffer's gain rises less
there than the core's falls, and the falling share steepens it. The worst spread is 0.55 dB with the falling
share (ff, 1.62 V) and 0.44 dB without it (ff, 1.62 V). The next section derives the weighting.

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
as the specification's paired rising and falling currents ask. The S_T and S_I table above is from the core
before the bleed. On the quieter core the weighting was checked again on the whole circuit, with the model's
spread over the nine process and supply corners of `make datasheet` (commit 4c8ff34). The falling finger helps
at tt (0.14 against 0.23 dB at 1.8 V, 0.22 against 0.33 dB at 1.62 V) and at ss at 1.62 V (0.19 against
0.30 dB), and costs at ff (0.55 against 0.44 dB at 1.62 V). Its worst case over the nine corners is 0.55 dB
against 0.44 dB with no falling finger, both inside the 0.6 dB stretch figure, and the design keeps it. A
smaller falling finger of about 1 uA would sit between the two.

## Gain against LO level and IF frequency

![Gain against LO level](plots/gain_vs_lo_level.png)

![Gain against IF frequency](plots/gain_vs_if_frequency.png)

Both come from `make datasheet`, on the transistors with the extracted core: `signoff sim sweeps/datasheet.toml
lo_curve --corner tt,ss_cold,ff_hot,ff_hot_low_supply` on commit 5bd78b4 and `signoff sim sweeps/datasheet.toml
if_frequency --corner tt` on 4c8ff34, with `--samples 0` (the circuit is the same in both commits).

| LO level | -6 dBm | -4.5 dBm | -3 dBm | -1.5 dBm | 0 dBm | +1.5 dBm | +3 dBm |
|---|---|---|---|---|---|---|---|
| Gain at tt | 5.47 dB | 6.51 dB | 7.35 dB | 7.98 dB | 8.42 dB | 8.70 dB | 8.90 dB |
| Gain at ss_cold | 6.62 dB | 7.37 dB | 7.94 dB | 8.34 dB | 8.62 dB | 8.84 dB | 9.03 dB |
| Gain at ff_hot | 3.48 dB | 4.74 dB | 5.86 dB | 6.76 dB | 7.45 dB | 7.92 dB | 8.23 dB |
| Gain at ff_hot_low_supply | 2.40 dB | 3.68 dB | 4.80 dB | 5.71 dB | 6.41 dB | 6.89 dB | 7.20 dB |

The specification's gain rows hold at a 0 dBm LO. The project's row `weak_lo_gain` asks for 3 dB with a -6 dBm
LO at every locked corner, and ff_hot_low_supply misses it with 2.40 dB. There the gain stays above 3 dB for an
LO down to about -5.3 dBm. The row's three recorded attempts and why no LO amplifier was built are in
`doc/notes/quieter-core.md`, and the row stands in `signoff/pending`.

| IF | 50 MHz | 75 MHz | 100 MHz | 125 MHz | 150 MHz | 175 MHz | 200 MHz |
|---|---|---|---|---|---|---|---|
| Gain at tt | 9.27 dB | 8.91 dB | 8.41 dB | 7.82 dB | 7.14 dB | 6.38 dB | 5.57 dB |

The gain falls by 2.8 dB from 100 to 200 MHz. The IF node's pole is at 232 MHz at tt (198 MHz at ss and
287 MHz at ff, from the model's IF impedance measured with the LO running in the sweep's 1.8 V runs). R_L is
half what it was and C_L twice, and the new buffer loads each IF node with 0.51 pF at 250 MHz against 0.21 pF,
so the pole sits lower than the 249 MHz of the earlier core. The buffer's pole at X and the follower's output
pole add to it.

## Compression

![Compression](plots/compression.png)

| Figure at tt | Transistors, extracted core | Model |
|---|---|---|
| Input P1dB, at the source | -3.65 dBm | -3.48 dBm |
| Input P1dB, at the gm gates | 372 mVpp | 380 mVpp |

The transistor curve is `signoff sim sweeps/datasheet.toml compression --corner tt --samples 0` on 4c8ff34,
and the model's is from its run at tt, 1.8 V in the same sweep. The model fits an odd polynomial (first, third
and fifth order in amplitude) to the core's large-signal runs (with the buffer as its load) and to the buffer's
own, each up to 2 dB of compression, and composes the two. The transistors put the 1 dB point on the
AC-coupled load. At the sweep's other corners the model's input P1dB is -2.8 to -3.2 dBm at ff and -3.5 to
-5.6 dBm at ss, the core and the buffer each taking about half of the decibel. The transistor runs read the
gain over a 10 to 20 ns window, and the top of the curve is not settled: a large RF moves the IF path's DC, and
the buffer's input couplings take hundreds of nanoseconds to follow (`doc/notes/mismatch-settling.md` measured
this on the earlier buffer, and it was not measured again).

## Noise

The double-sideband noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in transient. The noise bench runs the whole mixer with its LO for the conversion
gain and the LO's amplitude at the quad gates, then holds the quad gates at 17 phases of that LO from 0 to pi.
At each phase it takes the gm devices', R_S's, the bleed's and the gate feed's noise at 2.5 GHz, where the source's 25 ohm a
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
| Noise figure, DSB, estimate | 14.94 dB | 15.47 dB | 14.47 dB | 14.66 dB |
| Upper bound under the same assumptions | 16.12 dB | 16.74 dB | 15.58 dB | 15.76 dB |
| Estimate from every other phase (9) | 14.94 dB | 15.47 dB | 14.47 dB | 14.66 dB |
| Running mixer's gain, grounded load | 8.49 dB | 8.99 dB | 7.69 dB | 6.66 dB |
| LO amplitude at the quad gates, peak differential | 276 mV | 280 mV | 270 mV | 270 mV |
| Share of the circuit's own noise: gm devices | 31.0 % | 30.8 % | 30.2 % | 29.8 % |
| R_S | 8.2 % | 7.9 % | 8.1 % | 7.7 % |
| bleed | 1.4 % | 1.5 % | 1.3 % | 1.3 % |
| gate feed | 0.10 % | 0.08 % | 0.14 % | 0.14 % |
| quad, at the IF | 19.7 % | 18.0 % | 22.1 % | 21.1 % |
| quad, folded from the LO's harmonics | 6.8 % | 7.5 % | 6.6 % | 6.4 % |
| R_L | 10.9 % | 11.6 % | 10.1 % | 10.3 % |
| IF buffer | 20.5 % | 21.4 % | 19.9 % | 21.3 % |
| bias blocks and the rest | 1.5 % | 1.2 % | 1.6 % | 1.8 % |

These are the noise bench's figures in the CI run on 7a4b71a, at each locked corner's process, supply and
passives with the temperature at 27 C (the project's stretch row `noise_figure_corners`). The gm devices give
about 31 %, the quad about 26 % and the buffer about a fifth. The quieter core took 3 dB off the estimate at
tt (17.90 dB in the CI run on 32a2a9b): the gm pair's Gm doubled, a quarter of its current is bled so the
quad keeps its share, and the rebuilt buffer's own noise fell by more than half. tt meets the specification's
stretch figure of 15 dB by 0.06 dB, ss_cold misses it by 0.47 dB, and every corner misses the 14 dB aim. The
bias blocks' share rose from 0.05 % to 1.5 %, because the buffer's degenerated mirror rejects less common-mode
noise. The bound misses 15 dB at every corner.

The model uses the same arithmetic on its own decks (the core held at the same phases with a 0.67 pF stand-in
for the buffer, and the buffer alone) and gives 15.06 dB at tt in the same run (bound 16.22 dB), 0.12 dB above
the bench. It sets the source against its own gain on the grounded load, takes the buffer's gain and noise on
ideal drive, and feeds the bias from ideal currents. At its other corners it runs at the corner's own
temperature (14.9 to 15.4 dB).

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
| Gm | gm_bias and the core with the quad held, AC at 2.5 GHz into IF ports held at their DC | 7.22 mS |
| Switching factor k_sw | the core with the LO running at 0 dBm, IF ports held, IF current against 2/pi Gm | 0.846 |
| Z_IF | the core with the LO running and the buffer on its IF ports, driven by a 100 MHz current | 457 ohm, pole at 232 MHz |
| Buffer and follower | if_buffer alone at 100 MHz on each load | +4.32 and -0.99 dB (AC-coupled) |

The tt column is the model's run in the CI run on 7a4b71a. The block runs are plain decks in `benches/model`,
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
- IF frequencies outside 50 to 200 MHz, and LO levels outside -6 to +3 dBm. The LO curve ran at every locked
  corner and the IF curve at tt.
- Periodic noise. Both noise figures are estimates from `.noise` with the quad held at phases of the LO, and
  the Noise section lists what they leave out.
- Long runs of the mismatch samples on this circuit. The settled-window runs of the earlier circuit covered
  ff_hot_low_supply at -40 C and ss_cold on both loads over the samples, and this circuit's covered ss_cold
  and ff_hot_low_supply on the AC-coupled load without samples.
- The step in the gain's temperature slope near -5 C at the ff corners, which comes from the kit's mobility
  model of the buffer's L 0.15 um devices (`doc/notes/ff-cold-slope-break.md`). No device changes region there.
