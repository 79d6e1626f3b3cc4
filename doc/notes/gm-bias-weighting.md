# gm bias weighting

## What failed

With 100 uA of rising and 25 uA of falling current into gm_bias (a 4:1 weighting at 125 uA), the gain
spread over -40 to 85 C was 1.02 dB at tt, 0.51 dB at ss_cold and 2.54 dB at ff_hot, against the 1.2 dB row.
Dropping to 75 uA rising and 25 uA falling brought ff_hot to 1.79 dB, still a miss.

## Cause

The weighting bench (`benches/blocks/weighting.sp`) holds the gm bias at a fixed current from the bench and
reads the gain at -40, 27 and 85 C for 50 to 150 uA. At 125 uA the gain falls with temperature at
-0.0100 dB/K (tt), -0.0088 dB/K (ss_cold) and -0.0163 dB/K (ff_hot). Its sensitivity to the current near
125 uA is only 0.81, 0.43 and 1.17 dB per unit of ln(I), so cancelling the slope there would take a bias
that rises by 12,000 to 21,000 ppm/K, far beyond the +2800 ppm/K of the beta multiplier. Above about 125 uA
the gain stops rising with current at all, because the quad's overdrive grows with its current and the
switching loss at a 0 dBm LO grows with it (see `switching-loss.md`). At 85 C, ff, 150 uA gives less gain than
125 uA.

Below 100 uA the sensitivity is much larger, 2.7 to 3.0 dB per unit of ln(I) from 75 to 100 uA and 3.9 to
4.3 dB from 50 to 75 uA at 27 C, so a rising bias works there.

## Fix

The gm bias now runs near 71 uA at tt, where the gain is sensitive to the current, on 13 rising fingers and
1 falling finger (66.2 uA and 4.8 uA at tt). The last section gives the figures for this weighting on the
circuit as it stands.

We found it by interpolating the gain table from the weighting bench in ln(I) at each corner and temperature,
and scoring every integer pair of output fingers (rising 5 to 30, falling -10 to +10, where a negative count
would use the threshold reference's sinking output) by its worst spread. The best lay near 70 uA at tt with a
small positive falling share. On the first beta multiplier that search chose 12 rising and 2 falling fingers
(about 61 uA and 10 uA at tt). The interpolation predicted 0.13, 0.27 and 0.88 dB, and the spread bench gave
0.12 dB (tt), 0.28 dB (ss_cold) and 0.90 dB (ff_hot), with the lowest gain 4.29 dB at ff_hot on the AC-coupled
load. The two sections below moved the weighting to 13:1.

The price is noise: the gm pair now runs at 0.43 mA a side at tt, and the noise estimate rose from 19.8 to
20.4 dB against the 15 dB stretch row.

Runs: `signoff sim signoff/rhizo_mixer.toml weighting --corner C` for tt, ss_cold and ff_hot, then
`signoff run signoff/rhizo_mixer.toml` for the spread figures. Those runs read the grounded load alone. The
bench now runs both loads and prints each load's slope, sensitivity and cancelling bias slope, with the
unsuffixed figures taken from the load with the lower gain at 75 uA and 27 C.

| Corner | Slope at 125 uA (dB/K) | Sensitivity near 125 uA (dB per ln I) | Bias slope that would cancel it (ppm/K) |
|---|---|---|---|
| tt | -0.0100 | 0.81 | 12,300 |
| ss_cold | -0.0088 | 0.43 | 20,500 |
| ff_hot | -0.0163 | 1.17 | 13,900 |

## After the matching change

The beta multiplier was rebuilt for matching (see `bias-matching.md`), and its current now rises at about
+2460 ppm/K instead of +2790 ppm/K. The weighting bench was run again at tt, ss_cold, ff_hot and
ff_hot_low_supply, and the same interpolation now favours 13 rising fingers and 1 falling finger (about 66 uA
and 5 uA at tt, the same total). The spread bench gives 0.15, 0.26, 0.71 and 1.00 dB at those corners.

## After the core change

The quad moved to L 0.25 um and R_L to 1.07 kohm (see `gain-margin.md`), which changed the core's own
slope. On the merged circuit with the drawn core extracted, the weighting bench at its nominal 75 uA
(`signoff sim signoff/rhizo_mixer.toml weighting --corner tt,ss_cold,ff_hot,ff_hot_low_supply`) gives:

| Corner | Slope at 75 uA (dB/K) | Sensitivity, 50 to 100 uA (dB per ln I) | Bias slope that would cancel it (ppm/K) |
|---|---|---|---|
| tt | -0.0077 | 3.90 | 1980 |
| ss_cold | -0.0096 | 3.62 | 2640 |
| ff_hot | -0.0104 | 4.09 | 2540 |
| ff_hot_low_supply | -0.0114 | 4.04 | 2830 |

With 13 rising fingers (66.2 uA, +2460 ppm/K) and 1 falling finger (4.8 uA, -1240 ppm/K) the gm bias rises at
about +2210 ppm/K. To first order that leaves 0.11, 0.19, 0.17 and 0.31 dB of slope over the range at the four
corners. Dropping the falling finger (14:0, +2460 ppm/K) would leave 0.23, 0.08, 0.04 and 0.18 dB, a little
less at the hot corners and more at tt, but it gives up the falling share. We kept 13:1. The spread bench gives
0.31 dB (tt), 0.26 dB (ss_cold), 0.29 dB (ff_hot) and 0.45 dB (ff_hot_low_supply) on the worse load
(`signoff sim signoff/rhizo_mixer.toml spread --corner C --samples 0`), and the sign-off's own spread rows are
in the README.
