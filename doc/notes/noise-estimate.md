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
| quad, R_L, IF buffer, bias | 100 MHz, at if_out | held-state densities averaged in power over the phases (trapezoid weights) |
| source | both sidebands | through the gate ratio and the running mixer's conversion gain |

The steering at a phase is the IF ports' short-circuit current for the source, their open voltage over their
impedance at 2.5 GHz. The ratio of its mean square to twice its squared fundamental is 1 for a sine and
pi^2/8 for a square wave. It is 1.035 at tt, as the weak LO switches the quad softly. The source's own noise
in the sidebands of the LO's higher harmonics counts as added noise, which is what gives an ideal, noiseless
switching mixer 0.91 dB.

The model (`rhizo/noise_model.py`) uses the same arithmetic on three plain decks under `benches/model`: the
LO at the quad gates of a running core (`noise_lo.sp`), the core with its quad held at the same 17 phases and a
0.37 pF stand-in for the buffer's input (`noise_core.sp`), and the buffer alone on its grounded load
(`noise_buffer.sp`). The core's IF noise is carried to if_out by the buffer's gain and the buffer's own noise
added. The source is set against the model's own gain on the grounded load.

## Results

The noise bench at the four locked corners, each at 27 C, on the extracted core (commit a308f31,
`signoff sim signoff/rhizo_mixer.toml noise --corner tt,ss_cold,ff_hot,ff_hot_low_supply --at temp=27
--samples 0 -j 1`). The shares are of the circuit's own noise at if_out.

| Corner at 27 C | NF | NF, 9 phases | gm devices | R_S | gate feed | quad | R_L | IF buffer | bias and other | gain |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 18.20 dB | 18.19 dB | 27.6 % | 7.5 % | 0.01 % | 34.4 % | 9.0 % | 21.5 % | 0.05 % | 8.59 dB |
| ss_cold | 18.69 dB | 18.69 dB | 27.7 % | 7.4 % | 0.01 % | 33.0 % | 9.6 % | 22.2 % | 0.03 % | 9.56 dB |
| ff_hot | 17.72 dB | 17.72 dB | 26.8 % | 7.4 % | 0.02 % | 36.3 % | 8.3 % | 21.2 % | 0.07 % | 7.14 dB |
| ff_hot_low_supply | 17.84 dB | 17.84 dB | 26.6 % | 7.2 % | 0.02 % | 34.9 % | 8.5 % | 22.8 % | 0.09 % | 6.35 dB |

The CI run on commit fc00f7a, after gm_bias's gate feed went from 10 to 2.5 kohm and the benches began to
preset the IF buffer's couplings (`mismatch-settling.md`), gave 18.23, 18.71, 17.77 and 17.89 dB at the same
four corners, with the gate feed at 0.03 to 0.07 % of the circuit's own noise and every other share within
0.2 % of the table. The model gave 18.34 dB at tt in that run.

Half as many phases (9, every other one) moves the figure by 0.003 dB or less, so 17 phases have converged.
Five phases would read 0.19 dB high at tt, as they weigh the crossing too heavily.

The model gives 18.26 dB at tt (`signoff sim signoff/rhizo_mixer.toml model --corner tt --samples 0`, same
commit), 0.06 dB above the bench, with the same split to within 1 % of the total. Its own noise at if_out is
0.13 dB higher and its source noise 0.07 dB higher. The model sets the source against its own gain on the
grounded load (8.66 dB against the running mixer's 8.59 dB), takes the buffer's gain and noise from the buffer
alone on ideal drive, loads the core's IF ports with a fixed 0.37 pF, and feeds the bias from ideal currents.

At tt the held estimate read 18.87 dB on the same netlist. A fifth of the gm devices' noise at 100 MHz is
their 1/f noise, and under 2 % of it at 2.5 GHz, so against the source's noise theirs falls by a sixth at the
RF. The gate feed's noise, two and a half times the source's at 100 MHz, is all but gone at 2.5 GHz. The quad's
noise while the LO crosses now makes up a third of the total. The quad is the largest block at every
corner, so a larger LO swing at the gates pays twice, in switching gain and in quad noise.

## What the estimate leaves out

- Correlation between phases and between sidebands. Every part is added in power.
- The spectral shape of the gm stage's and the source's noise around the LO's harmonics, which is taken as
  white at its 2.5 GHz level.
- The time-varying small signal itself. Each phase is a quasi-static held state, with the quad gates on ideal
  sources in place of the LO source and lo_bias's feed, whose noise is not counted.
- The IF buffer's nonlinearity and its response to the LO feedthrough.

The poly resistors do make thermal noise in `.noise`. A res_high_po of 5.73 by 17.6 um alone gives
4.21 nV/rtHz across it at 27 C, its body and its head together, against 4.21 nV/rtHz for 4kTR of 1.07 kohm,
and no 1/f noise.
