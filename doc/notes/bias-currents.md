# Bias currents

## Design

The beta multiplier runs a 1:32 NMOS pair (w=16 l=2.5 um) under a 1:1 PMOS mirror, with its PMOS diode on the
resistor branch and a 7.4 kohm res_high_po. Its core carries about 20 uA at tt with 150 mV across the resistor.
Output fingers of 5 uA each (w=32 l=4 um) give 65 uA for the gm bias (13 fingers), 25 uA for the buffer (5) and
50 uA for the LO bias (10). The sizes come from the matching budget in `bias-matching.md`.

The threshold reference holds the gate of M1 at the drop on a 74 kohm resistor. M1's drain drives the
common-source M2, and a 1:1:1 PMOS mirror returns M2's current to the resistor and loads M1. No stack holds
more than one Vgs. The core carries about 10 uA, and one 5 uA PMOS finger feeds the gm bias; the weighting is
in `gm-bias-weighting.md`.

gm_bias takes the weighted current into an NMOS diode, triples it through an NMOS and a PMOS mirror, and feeds
a replica at half of one gm side. The gm pair's current is 6 times the weighted current, as before.

Each bias block has a start-up branch: three long PMOS in series pull a node up, and a sense NMOS on the core's
NMOS gate pulls it down once the core runs. Until then an injector NMOS driven by that node pulls the beta
multiplier's PMOS gates low, and in the threshold reference charges M2's gate from vdd (see
`bias-threshold-startup.md`).

## Currents and temperature slopes

Block bench `bias_temp` with ideal loads at 0.9 V, run as `signoff sim signoff/rhizo_mixer.toml bias_temp --corner CORNER`.
It sweeps the temperature from -40 to 85 C in 1 C steps at the corner's process, passives and supply. The slope is
the change from -40 to 85 C over 125 K, relative to the current at 27 C. The table is for 13 rising fingers and
one falling finger.

| Corner | Rising at -40 / 27 / 85 C (uA) | Rising slope (ppm/K) | Falling at -40 / 27 / 85 C (uA) | Falling slope (ppm/K) |
|---|---|---|---|---|
| tt, 1.8 V | 54.9 / 66.1 / 75.2 | +2459 | 5.12 / 4.73 / 4.39 | -1241 |
| ss, high R, 1.62 V | 46.4 / 55.8 / 63.6 | +2475 | 4.73 / 4.37 / 4.05 | -1244 |
| ff, low R, 1.98 V | 67.7 / 81.5 / 92.7 | +2461 | 5.73 / 5.30 / 4.92 | -1230 |

The first circuit's pair (1:4 at L = 0.35 um) rose at +2700 to +2930 ppm/K. The falling current falls at about
-1240 ppm/K, not -2000. A lower M1 density steepens it (w = 8 um gave -1420 ppm/K) but costs phase margin; see
`bias-threshold-loop.md`.

## Start-up and supply

The `startup` bench samples every bias current (rise, fall, their sum, buffer, LO bias and the gm_bias replica).
Run with `signoff sim signoff/rhizo_mixer.toml startup --corner CORNER --at ramp=1e-6,1e-3` on the whole circuit,
it gives errors of 0.001 % or less at every corner and both ramps. Its operating point puts each injector under
10 pA and each pull-up at 0.10 uA (ss_cold), 0.18 uA (tt) and 0.28 uA (ff_hot).

At ss_cold both blocks still regulate at 1.52 V. From 1.62 to 1.52 V the rising current falls by 0.9 %
(`bias_op --corner ss_cold --at vdd=1.52`) and the gm pair's current by 1.8 %, about half of it in the gm_bias
mirrors (`bias_match --corner ss_cold --samples 0 --at vdd=1.52,1.62`). The first circuit's rising current moved
by 5.7 % there, through channel-length modulation of its L = 0.35 um pair.
