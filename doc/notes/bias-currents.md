# Bias currents of the first cut

## Design

The beta multiplier runs a 1:4 NMOS pair at L = 0.35 um under a 1:1 PMOS mirror, with its PMOS diode on the resistor branch and a 4 kohm res_high_po. Its core carries about 20 uA at tt. Output fingers of 5 uA each give 60 uA for the gm bias (12 fingers), 25 uA for the buffer (5) and 50 uA for the LO bias (10).

The threshold reference holds the gate of M1 at the drop on a 74 kohm resistor. M1's drain drives the common-source M2, and a 1:1:1 PMOS mirror returns M2's current to the resistor and loads M1. No stack holds more than one Vgs. The core carries about 10 uA. The sourcing output has two 5 uA PMOS fingers for the gm bias and the sinking output five NMOS fingers that copy M2 from its gate; the weighting is in `gm-bias-weighting.md`.

Each block has a start-up branch: three long PMOS in series pull a node up, and a sense NMOS on the core's NMOS gate pulls it down once the core runs. Until then an injector NMOS driven by that node pulls the beta multiplier's PMOS gates low, and in the threshold reference charges M2's gate from vdd (see `bias-threshold-startup.md`).

## Currents and temperature slopes

The table below was measured with the earlier outputs of 20 rising and 5 falling fingers. Each finger copies the core current, so the slopes are the core's own.

Block bench `bias_temp` with ideal loads at 0.9 V, run as `signoff sim signoff/rhizo_mixer.toml bias_temp --corner CORNER` for tt, ss_cold and ff_hot. It sweeps the temperature from -40 to 85 C in 1 C steps at the corner's process, passives and supply. The slope is the change from -40 to 85 C over 125 K, relative to the current at 27 C.

| Corner | Rising at -40 / 27 / 85 C (uA) | Rising slope (ppm/K) | Falling at -40 / 27 / 85 C (uA) | Falling slope (ppm/K) |
|---|---|---|---|---|
| tt, 1.8 V | 81.3 / 101.4 / 116.7 | +2789 | 25.6 / 23.7 / 21.9 | -1242 |
| ss, high R, 1.62 V | 63.9 / 80.5 / 93.4 | +2929 | 23.4 / 21.6 / 20.0 | -1248 |
| ff, low R, 1.98 V | 107.3 / 132.9 / 152.1 | +2697 | 29.0 / 26.8 / 24.9 | -1228 |

The rising current climbs less steeply than the +5000 ppm/K that the design review estimated for L of 0.5 um or more, because the pair runs in moderate inversion at L = 0.35 um. The falling current falls at about -1240 ppm/K, not -2000. A lower M1 density steepens it (w = 8 um gave -1420 ppm/K) but costs phase margin; see `bias-threshold-loop.md`.

## Start-up and supply

The `startup` bench, run with `signoff sim signoff/rhizo_mixer.toml startup --corner CORNER --at ramp=1e-6,1e-3` on the whole circuit, gives errors under 0.001 % at every corner and both ramps. Its operating point puts each injector under 10 pA and each pull-up at 0.10 uA (ss_cold), 0.18 uA (tt) and 0.28 uA (ff_hot).

At ss_cold both blocks still regulate at 1.52 V (`bias_op` with `--at vdd=1.52`). The rising current follows the supply, though, by 5.7 % from 1.62 to 1.52 V. The reason is channel-length modulation of the L = 0.35 um pair and the L = 0.5 um mirror, whose drain voltages differ with the supply. With the output node at vdd - 0.5 V at ss_cold, every output keeps about 0.3 V or more above Vdsat and loses 3 % of its current against a node at 0.9 V.
