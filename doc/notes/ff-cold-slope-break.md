# IF output slope break at the fast corners

## Design

The IF buffer (`if_buffer`) has five NMOS at L = 0.15 um. They are the pair `xm1`/`xm2` (300 um, about 1.3
uA/um), the common-mode replica `xmrp` (21.4 um), the follower `xmf` (200 um, about 10 uA/um) and its replica
`xmfr` (6.25 um at the follower's density). The kit bins the wide ones in `nshort_model.8` (W from 7 um, L
from 0.15 to 0.18 um) and `xmfr` in `nshort_model.16` (W from 5 to 7 um). The DC level at if_out is the
follower replica's gate level less the follower's Vgs, so its temperature slope is close to minus the slope of
the follower's Vgs at fixed current. The core's gm pair (L 0.35 um) and quad (L 0.25 um) and every bias device
are in other bins.

R41 reported that at ff_hot and ff_hot_low_supply if_out's DC rises by about 0.6 mV/C below -15 C and 0.2 mV/C
above, and that the gain's slope changes at the same place.

## What was run

All runs are on the schematic, at fixed seeds, with no mismatch samples.

- `benches/blocks/temperature_grid.sp` is new. It holds the whole circuit at its operating point with the RF and
  LO at zero, sweeps the temperature from -40 to 85 C in 1 C steps, and prints if_out's slopes and, for each
  bias current and for the gm of chosen devices, the largest step in its temperature coefficient between
  neighbouring degrees and where it falls. It also takes the buffer's gain (IF nodes to X) and the follower's
  gain (X to if_out) at 100 MHz from an AC test current into the IF nodes at every degree, and lists every
  device with `show` at -20, -5 and 10 C. No row uses it, so CI does not run it.
  `signoff sim signoff/rhizo_mixer.toml temperature_grid --corner ff_hot,ff_hot_low_supply,tt,ss_cold --samples 0 --schematic -j 2 --out build/r41_grid`
- An earlier form of the same deck listed every device at each degree from -40 to 40 C (`build/r41_grid1`).
- The running mixer on a 2 C grid from -40 to 40 C came from a hand deck that repeats `spread.sp`'s loop on the
  grounded load with `chain.sp`'s probes, read with `rhizo.post.tone_magnitudes`. It ran through a temporary
  bench entry at ff_hot, ff_hot_low_supply and tt (`build/r41_running_grid`). The deck was not kept.
- Lone devices at fixed current were swept in hand decks under ngspice 45 with the model lines that signoff
  writes for ff, tt and fs (`build/r41_device`). `altermod` set the base value of one temperature parameter
  of `nshort_model.8` to zero at a time. Its length term stays, so the value in use changes rather than
  vanishes.
- The proposed fix was tried in scratch copies of the tree with `if_buffer.spice` patched, running the
  `temperature_grid`, `mixer` and `spread` benches at the same four corners. The cell itself was not changed.

## Cause

No device changes region. Over -40 to 40 C at both ff corners every MOSFET keeps the sign of Vds - Vdsat. The
least margin among the signal and bias devices is the buffer tails' (141 mV at ff_hot and 102 mV at
ff_hot_low_supply, both at -40 C). The start-up pull-ups (0.13 to 0.32 uA) stay held by their sense devices,
with su_s below 11 mV, and the injectors carry under 1 pA. The bias currents' temperature coefficients step by
less than 15 ppm/C anywhere on the grid.

The bend is in the kit's model of the L = 0.15 um NMOS at the ff corner. In BSIM4's mobility (mobMod 0), the
degradation term is T5 = E (ua + ub E) with E = (Vgsteff + 2 Vth) / toxe. The mobility's denominator is 1 + T5
for T5 of -0.8 and above and (0.6 + T5) / (7 + 10 T5) below. The two forms meet with equal value and slope but
not equal curvature, so gm's temperature coefficient steps there. In these bins ua is negative once its length
term is added, and ua1 makes it more negative when cold. The ff corner's effective length is about 11 nm
shorter than tt's (the kit's poly CD shift), which makes it more negative still. By hand, for the follower at
ff (Vth about 0.74 V) T5 passes -0.8 near -5 C, while at tt it stays above -0.63 down to -40 C. R41's coarse
points (-40, -15 and 10 C) fall on either side of this join, which is why the break seemed to sit near -15 C.

Whole circuit, `temperature_grid` (`build/r41_grid`):

| Figure | ff_hot | ff_hot_low_supply | tt | ss_cold |
|---|---|---|---|---|
| if_out slope, -40 to -15 C (mV/C) | 0.572 | 0.577 | 0.468 | 0.485 |
| if_out slope, -15 to 10 C (mV/C) | 0.184 | 0.197 | 0.455 | 0.443 |
| Follower gm, step in temperature coefficient (ppm/C) | -1323 at -6 C | -1101 at -6 C | 26 | 17 |
| Follower replica gm, step (ppm/C) | -1769 at -4 C | -819 at -4 C | 27 | 9 |
| Pair gm, step (ppm/C) | -169 at -7 C | -246 at -7 C | -15 | -17 |
| Buffer gain, step in slope (mdB/C) | -0.72 at -7 C | -1.09 at -7 C | -0.06 | -0.09 |
| Follower gain, step in slope (mdB/C) | -1.09 at -6 C | -1.00 at -6 C | 0.02 | 0.01 |

At tt and ss_cold the largest steps sit at the grid's ends or are near the grid's noise, so their places are
not given.

The running mixer agrees (`build/r41_running_grid`, gain slopes in mdB/C over the spans shown). The core's
slope does not move. The buffer's rise weakens and the follower's fall steepens at the join.

| Corner, span | Core | Buffer | Follower | Total | if_out mean (mV/C) |
|---|---|---|---|---|---|
| ff_hot, -40 to -20 C | -5.84 | +5.77 | -2.16 | -2.23 | +0.606 |
| ff_hot, -12 to -8 C | -5.57 | +4.76 | -1.96 | -2.77 | +0.240 |
| ff_hot, -4 to 0 C | -5.58 | +3.74 | -2.97 | -4.81 | +0.125 |
| ff_hot, 10 to 40 C | -5.95 | +5.29 | -2.45 | -3.12 | +0.253 |
| ff_hot_low_supply, -12 to -8 C | -5.06 | +3.90 | -2.01 | -3.17 | +0.248 |
| ff_hot_low_supply, -4 to 0 C | -5.17 | +2.72 | -2.98 | -5.44 | +0.140 |
| tt, -12 to -8 C | -4.51 | +8.68 | -1.16 | +3.02 | +0.459 |
| tt, -4 to 0 C | -4.53 | +8.38 | -1.03 | +2.83 | +0.454 |

A lone follower device (200 um, 2 mA, diode-connected) shows the same step at ff and none at tt or fs. Devices
at L 0.25, 0.35 and 1.5 um and the L = 0.15 um PMOS show none at ff. The join moves with the drawn length by
about 8 C per nm, and it follows the mobility terms as the hand calculation predicts. With ub1's base value at
zero, T5 stays between -0.66 and -0.70 by hand and the step is gone. With ua1's base value at zero, T5 reaches
-0.8 near 23 C by hand and the step moves there.

| Lone follower at ff | Largest step in gm's temperature coefficient (ppm/C) | At |
|---|---|---|
| L 0.150 um, kit as it is | -835 | -6 C |
| ub1 base value 0 | -91 | -32 C |
| ua1 base value 0 | -5893 | 22.5 C |
| kt1 base value 0 | -1177 | -14 C |
| L 0.152 um | -1004 | -20.5 C |
| L 0.154 um | -1156 | -36.5 C |
| L 0.156 um | -698 | -54.5 C |
| L 0.16 and 0.17 um | 15 or less | |

These steps are between neighbouring 0.5 C intervals, so they read smaller than the 1 C steps of the
whole-circuit table. The parameter rows ran from -40 to 40 C and the length rows to 85 C.

## Proposed fix

The cause lies in `if_buffer.spice`, which another change is resizing, so we made no edit there. We propose L
= 0.16 um with the widths scaled by 16/15, so each device keeps its density. The follower and its replica
become `xmf` 213.3 um and `xmfr` 6.67 um. The pair becomes 320 um and the common-mode replica 22.86 um. From
the lengths above, the join then sits near -85 C at the ff corner. Holding the widths at L 0.16 um removes it
as well but raises the gain a little more (`build/r41_mixer_trialC`, 7.36 dB at ff_hot and -0.953 dB for the
200 mVpp row at ss_cold).

Trials in scratch copies, same four corners. The present figures come from `build/r41_grid`,
`build/r41_mixer_before` and `build/r41_spread_before`, the trials from `build/r41_grid_l016_follower`,
`build/r41_mixer_trialB` and `build/r41_spread_trialB`, and from `build/r41_grid_l016_all`,
`build/r41_mixer_trial` and `build/r41_spread_trial`.

| Figure | Corner | Now | Follower and replica at L 0.16 | All five at L 0.16 |
|---|---|---|---|---|
| if_out slope, -40 to -15 / -15 to 10 C (mV/C) | ff_hot | 0.572 / 0.184 | 0.440 / 0.433 | 0.440 / 0.433 |
| Follower gain, step in slope (mdB/C) | ff_hot | -1.09 | 0.02 | 0.02 |
| Buffer gain, step in slope (mdB/C) | ff_hot | -0.72 | -0.72 | -0.06 |
| gain_db | ff_hot | 7.04 | 7.17 | 7.29 |
| gain_db | ff_hot_low_supply | 6.20 | 6.34 | 6.64 |
| gain_db | tt | 8.73 | 8.82 | 8.95 |
| gain_db | ss_cold | 9.64 | 9.75 | 10.07 |
| gain_delta_db | ss_cold | -0.838 | -0.848 | -0.941 |
| spread_db | ff_hot | 0.373 | 0.212 | 0.200 |
| spread_db | ff_hot_low_supply | 0.455 | 0.284 | 0.263 |
| spread_db | tt | 0.248 | 0.315 | 0.221 |
| spread_db | ss_cold | 0.198 | 0.208 | 0.379 |
| supply_ma | ff_hot | 6.68 | 6.67 | 6.67 |

The follower and its replica alone remove the break in if_out's DC and the sharp step in the gain. The pair's
own step, which is smaller, stays. Changing all five removes both. It also raises the gain by 0.22 to 0.44 dB
and brings the 200 mVpp row at ss_cold to -0.94 dB against its -1 dB limit. So the buffer's gain must be set
back, for example through R_XY, when the pair's length changes. The bias references, lo_bias and gm_bias need
no change.

## Found on the way

- At ngspice's default tolerances single operating points land off by a few tenths of a percent. At 0 C the
  buffer's common-mode replica broke KCL by 0.5 uA in 29 uA, which reads as a bend. The new bench uses reltol
  1e-6. At that tolerance the tt operating points fall back to true gmin stepping, and the log reports each
  fallback as a failed dynamic gmin step.
- At tt the pair shows a small step of its own (about -120 ppm/C near 32 C in the lone device, -15 ppm/C in the
  circuit), too small to show in the gain.
- On the schematic at ff_hot the supply current is 6.68 mA, above the 6.5 mA that the row holds at tt alone
  (4.90 mA there).

## Not run

The extracted core, mismatch samples and the other crossings were not run, and the proposed sizes were not run
through the headroom, compression, noise or model benches.
