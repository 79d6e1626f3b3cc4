# Noise estimate over held LO phases

ngspice has no periodic noise analysis, so the double-sideband noise figure is an estimate from `.noise`. The
first estimate held the quad in one state, its gates 0.6 V apart, and ran `.noise` at the 100 MHz IF. It gave
18.9 dB at tt, but it was neither an upper nor a lower bound. It counted the gm pair's 1/f noise and the gate
feed's noise at 100 MHz, which the running mixer moves to the LO's sidebands or which the source shunts at
2.5 GHz, and it missed the quad's own noise while the LO crosses. A 0 dBm LO puts only 285 mV peak
differential on the quad gates at tt, so the crossing is long.

## Method

The noise bench (`benches/noise.sp`) first runs the whole mixer with its LO, for the conversion gain and for
the LO's differential amplitude at the quad gates. It then holds the quad gates at the LO common mode plus and
minus half of that amplitude times cos(theta), for 17 phases from 0 to pi, and at each phase runs an AC
analysis and `.noise` at 2.5 GHz across the IF ports and `.noise` at 100 MHz at if_out. The phases from 0 to
pi stand for the whole period because the LO is even about its peak. The post step (`rhizo/noise.py`) groups
every element's noise by block. The core's devices are found by the nets they connect to (gm gates, LO gates,
R_S between vss and a gm source, R_L between vdd and an IF port), gm_bias's gate feed by its nets to the gm
gates, and the other cells by instance name.

| Block | Taken at | How it reaches the IF |
|---|---|---|
| gm devices, R_S, gate feed | 2.5 GHz, as a short-circuit current at the IF ports relative to the source's | through the switching: white noise at the gm drains reaches the IF as the mean square of the quad's steering, a signal in each sideband as its fundamental |
| quad | 100 MHz at if_out, and 2.5 GHz as a short-circuit current at the IF ports | element by element: the mean of its IF density stays at the IF, and the variance of its RF current is folded down by the LO's harmonics |
| R_L, IF buffer, bias | 100 MHz, at if_out | held-state densities averaged in power over the phases (trapezoid weights) |
| source | both sidebands | through the gate ratio and the running mixer's conversion gain |

The steering at a phase is the IF ports' short-circuit current for the source, their open voltage over their
impedance at 2.5 GHz. The ratio of its mean square to twice its squared fundamental is 1 for a sine and
pi^2/8 for a square wave. It is 1.035 at tt, as the weak LO switches the quad softly. The source's own noise
in the sidebands of the LO's higher harmonics counts as added noise, which is what gives an ideal, noiseless
switching mixer 0.91 dB. The gate ratio is averaged in power over the phases.

### The quad's noise

Each quad device is a cascode on a gm drain while it conducts. At 2.5 GHz its channel noise leaves through the
capacitance of the quad's source node, so at the LO's peak the quad puts 8.8 times the source's noise power
across the IF ports at tt (5.5 to 13.5 times over the locked corners). The LO's harmonics fold that noise down
to the IF. At 100 MHz the same devices reach if_out mostly while the LO crosses.

We take every quad element (one noise source of the netlist, such as one extracted finger) as an independent
white source whose transfer the held state sets. For element e, a(theta) is its density at if_out in the
100 MHz run, and b(theta) its short-circuit current at the IF ports in the 2.5 GHz run (its density across the
ports over the ports' impedance at that phase). Means over the period are the trapezoid-weighted means over
theta from 0 to pi. The estimate counts two parts of every element:

| Part | Counted as | Why |
|---|---|---|
| at the IF | (mean of a)^2 | the noise at the IF sees the transfer at the IF, and a quad device's transfer to if_out keeps one sign over the period, so the mean of its magnitude is its mean |
| folded | mean of b^2 minus (mean of b)^2 | the noise around every harmonic of the LO sees the transfer at the RF, and these harmonics together hold the whole mean square less the mean's square |

The folded part is carried to if_out as the gm devices' current is, by the harmonic ratio times the source's
noise at the IF over the source's current power at the ports. The earlier arithmetic averaged a^2 in power
over the phases. That let the noise around the LO's harmonics reach the IF through the transfer at 100 MHz,
and left the 2.5 GHz runs of the quad unused.

The bound (nf_dsb_bound_db) counts (mean of a)^2 plus the whole mean of b^2 for every element. It holds under
the same assumptions (quasi-static held states, white device noise, the 2.5 GHz transfer for every harmonic),
because the mean of a modulation is never larger in magnitude than the mean of its magnitude, and its
harmonics other than the mean together never exceed its mean square. It covers a transfer at the RF whose sign
turns over the period, which the estimate's folded part does not.

The model (`rhizo/noise_model.py`) uses the same arithmetic on three plain decks under `benches/model`: the
LO at the quad gates of a running core (`noise_lo.sp`), the core with its quad held at the same 17 phases and a
0.37 pF stand-in for the buffer's input (`noise_core.sp`), and the buffer alone on its grounded load
(`noise_buffer.sp`). The core's IF noise, the quad's elements with it, is carried to if_out by the buffer's
gain and the buffer's own noise added. The source is set against the model's own gain on the grounded load.

## Results

### The quieter core

With the gm pair doubled, a quarter of it bled, R_L halved and the IF buffer rebuilt, the noise bench at the
four locked corners at 27 C gives the figures below. They are from the CI run recorded in the README (on 7a4b71a),
on the extracted core. The bleed is a block of its own, taken at the RF as the gm devices are.

| Corner at 27 C | NF | bound | NF, 9 phases | gm devices | R_S | bleed | quad at the IF | quad folded | R_L | IF buffer | gate feed, bias and other | gain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.94 dB | 16.12 dB | 14.94 dB | 31.0 % | 8.2 % | 1.4 % | 19.7 % | 6.8 % | 10.9 % | 20.5 % | 1.6 % | 8.49 dB |
| ss_cold | 15.47 dB | 16.74 dB | 15.47 dB | 30.8 % | 7.9 % | 1.5 % | 18.0 % | 7.5 % | 11.6 % | 21.4 % | 1.3 % | 8.99 dB |
| ff_hot | 14.47 dB | 15.58 dB | 14.47 dB | 30.2 % | 8.1 % | 1.3 % | 22.1 % | 6.6 % | 10.1 % | 19.9 % | 1.8 % | 7.69 dB |
| ff_hot_low_supply | 14.66 dB | 15.76 dB | 14.66 dB | 29.8 % | 7.7 % | 1.3 % | 21.1 % | 6.4 % | 10.3 % | 21.3 % | 2.0 % | 6.66 dB |

The circuit's own noise at if_out fell from 24.6 to 16.8 nV/rtHz at tt, against a source noise at the IF
that stayed near 3.1 nV/rtHz. The gm devices' share hardly moved (31 % against 30 %), the quad's fell from
29 % to 26 %, and the buffer's from 23 % to 20.5 %, its own noise power to 41 % of before. The last column
rose from under 0.1 % to 1.6 % at tt, most of it the bias blocks, because the buffer's degenerated mirror
rejects less common-mode noise.

### Before the bleed

The noise bench at the four locked corners, each at 27 C, on the extracted core (commit 02db0a3,
`signoff sim signoff/rhizo_mixer.toml noise --corner tt,ss_cold,ff_hot,ff_hot_low_supply --at temp=27
--samples 0 -j 2 --out build/noise_corners`). The shares are of the circuit's own noise at if_out.

| Corner at 27 C | NF | bound | NF, 9 phases | gm devices | R_S | gate feed | quad at the IF | quad folded | R_L | IF buffer | bias and other | gain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.91 dB | 19.25 dB | 17.91 dB | 29.8 % | 8.1 % | 0.05 % | 20.4 % | 8.7 % | 9.7 % | 23.1 % | 0.05 % | 8.62 dB |
| ss_cold | 18.45 dB | 19.90 dB | 18.45 dB | 29.6 % | 7.9 % | 0.03 % | 18.9 % | 9.5 % | 10.2 % | 23.7 % | 0.04 % | 9.57 dB |
| ff_hot | 17.43 dB | 18.67 dB | 17.43 dB | 29.1 % | 8.0 % | 0.07 % | 22.4 % | 8.5 % | 9.0 % | 22.9 % | 0.08 % | 7.16 dB |
| ff_hot_low_supply | 17.57 dB | 18.80 dB | 17.57 dB | 28.8 % | 7.8 % | 0.07 % | 21.4 % | 8.3 % | 9.1 % | 24.5 % | 0.10 % | 6.38 dB |

The estimate is 0.3 dB below the earlier arithmetic at every corner. The post step of commit b2c9d89, run
again on the same raw files, gives 18.23, 18.73, 17.77 and 17.88 dB (18.23 dB in a bench run of its own at tt
on that commit). At tt the quad's IF density averaged in power came to 22.5 times the source's noise at the
IF, while its mean gives 12.4 times and the folded part adds 5.3 times. The bound lies 1.2 to 1.5 dB above the
estimate, as it also counts the square of every element's mean RF current (22.4 times the source's noise at
tt).

Half as many phases (9, every other one) moves the estimate by 0.001 dB or less and the bound by about
0.002 dB, so 17 phases have converged. Five phases would read 0.09 to 0.14 dB high, as they weigh the crossing too
heavily.

The model gives 18.00 dB at tt, with a bound of 19.32 dB (`signoff sim signoff/rhizo_mixer.toml model --corner
tt --samples 0 --out build/model_tt`, same commit). That is 0.09 dB above the bench, with the same split to
within 1 % of the total (the quad 29.0 % against 29.1 %, its part at the IF 20.5 % against 20.4 %). Its own
noise at if_out is 0.10 dB higher, and its source noise 0.01 dB higher. The model sets the source against its
own gain on the grounded load (8.623 dB against the running mixer's 8.616 dB), takes the buffer's gain and
noise from the buffer alone on ideal drive, loads the core's IF ports with a fixed 0.37 pF, and feeds the bias
from ideal currents.

The single held state read 18.87 dB at tt on the netlist of commit a308f31. A fifth of the gm devices' noise
at 100 MHz is their 1/f noise, and under 2 % of it at 2.5 GHz, so against the source's noise theirs falls by a
sixth at the RF. The gate feed's noise, two and a half times the source's at 100 MHz, is all but gone at
2.5 GHz. The gm devices and the quad now make up close to 30 % each of the circuit's own noise at every corner.
Two thirds to three quarters of the quad's share is its part at the IF, which it makes while the LO crosses,
and a larger LO swing at the gates would shorten the crossing.

## What the estimate leaves out

- Correlation between phases, between sidebands, and between a quad element's part at the IF and its folded
  part. Every part is added in power.
- The spectral shape of the gm stage's, the quad's and the source's noise around the LO's harmonics, which is
  taken as white at its 2.5 GHz level.
- The quad's transfer around the LO's harmonics, which is taken as its transfer at 2.5 GHz for the second
  harmonic and above too.
- A change of sign over the period in a quad device's transfer, at the IF or at the RF. The bound covers it.
- The time-varying small signal itself. Each phase is a quasi-static held state, with the quad gates on ideal
  sources in place of the LO source and lo_bias's feed, whose noise is not counted.
- The IF buffer's nonlinearity and its response to the LO feedthrough.

The poly resistors do make thermal noise in `.noise`. A res_high_po of 5.73 by 17.6 um alone gives
4.21 nV/rtHz across it at 27 C, its body and its head together, against 4.21 nV/rtHz for 4kTR of 1.07 kohm,
and no 1/f noise.
