# Crossings outside the locked corners

The locked corners pair slow devices with high-resistance passives, low supply and cold (ss_cold), and fast
devices with low-resistance passives, high or low supply and hot (ff_hot, ff_hot_low_supply). The project adds
ss_cold_high_supply. The specification's ranges allow other crossings, so every bench was run once at the four
in `sweeps/crossings.toml`: slow devices with low-resistance passives (cold), slow devices hot, fast devices with
high-resistance passives (hot, 1.62 V), and typical devices with low-resistance passives at 1.62 V and 85 C.
The block benches (`bias_match`, `core`, `if_buffer`) were also run at ss_cold, ff_hot_low_supply and
ss_cold_high_supply, whose whole-circuit rows CI already judges.

## Runs

```
signoff sim sweeps/crossings.toml bias_match core if_buffer loops mixer spread startup \
    --corner ss_lowres_cold,ss_highres_hot,ff_highres_hot,tt_lowres_lowsupply_hot -j 4
signoff sim sweeps/crossings.toml bias_match --schematic --corner (the same) --samples 0
signoff sim sweeps/crossings.toml headroom --corner (the same) --samples 4
signoff sim signoff/rhizo_mixer.toml core if_buffer --corner ss_cold,ff_hot_low_supply,ss_cold_high_supply --samples 0
signoff sim signoff/rhizo_mixer.toml bias_match --schematic --corner ss_cold,ff_hot_low_supply,ss_cold_high_supply --samples 0
```

The core is the extracted `mixer_core` in every run but `bias_match`, which reads the gm device by name. In the
first command it stopped with "no such device" on the extracted core, and it was run again with `--schematic`
(`make crossings` now runs it that way). The mixer and spread benches ran their 10 mismatch samples at each
crossing too, because `--corner` moves the mismatch rows there. The first command took 22 minutes on four
cores.

## Whole circuit

| Crossing | Devices, passives, supply | Gain (dB), nominal and lowest of 10 samples | Spread (dB), nominal and highest of 10 | 200 mVpp delta (dB) | Start-up error (%) | Headroom, 4 samples at the crossing's temperature |
|---|---|---|---|---|---|---|
| ss_lowres_cold | ss, low R and C, 1.62 V, -40 C | 9.26, 9.17 | 0.28, 0.31 | -0.44 | 0.0005 | pass, 274 mV worst |
| ss_highres_hot | ss, high R and C, 1.62 V, 85 C | 9.03, 8.98 | 0.26, 0.29 | -0.31 | 0.0000 | pass, 356 mV worst |
| ff_highres_hot | ff, high R and C, 1.62 V, 85 C | 5.96, 5.88 | 0.06, 0.10 | -0.21 | 0.0053 | pass, 364 mV worst |
| tt_lowres_lowsupply_hot | tt, low R and C, 1.62 V, 85 C | 7.77, 7.64 | 0.18, 0.22 | -0.20 | 0.0001 | pass, 376 mV worst |

The gain and the delta are the worse of the grounded and AC-coupled loads, and the spread sweeps -40 to 85 C
at the crossing's devices, passives and supply on both loads. Every loop keeps 58.8 deg of phase margin or
more (ss_lowres_cold is the lowest), and the beta multiplier's positive loop gain is 0.38 or less. The supply
current is 5.03 mA at most (tt_lowres_lowsupply_hot, grounded load).

## Blocks

| Corner | Rising, falling, gm side (uA) | Core alone (dB) | Buffer tail margin (mV) | if_out DC, grounded (V) |
|---|---|---|---|---|
| ss_lowres_cold | 66.7, 6.62, 430 | 5.38 | 88 | 0.720 |
| ss_highres_hot | 63.7, 4.13, 405 | 4.66 | 149 | 0.778 |
| ff_highres_hot | 63.3, 3.61, 400 | 5.17 | 172 | 0.835 |
| tt_lowres_lowsupply_hot | 91.7, 5.36, 578 | 3.81 | 87 | 0.811 |
| ss_cold | 46.4, 4.82, 301 | 6.48 | 152 | 0.718 |
| ff_hot_low_supply | 91.4, 5.00, 574 | 4.09 | 100 | 0.837 |
| ss_cold_high_supply | 47.5, 4.82, 316 | 6.65 | 189 | 1.025 |

The core figure is the `core` block bench, the core on ideal bias currents of the tt values (its gain falls
where the real bias would rise, so it is not the whole circuit's share there). Every block works at every
crossing, and no row is missed. The crossings therefore stay hand runs and add no corner.

## Thin margins

- With low-resistance passives at 1.62 V and 85 C, the beta multiplier's LO output mirror (`xmo_lo`) keeps only
  43 to 61 mV above Vdsat over four samples (headroom bench, `bias_margin_mv`). The rising current runs as
  1/R^2 there, so lo_bias's level resistor lifts the LO bias node. The LO bias current still regulates and the
  gain is 7.64 dB or more, so this was left as it is.
- The buffer's tails keep 87 to 100 mV with low-resistance passives at 1.62 V.
- The first pass of the first circuit found the threshold reference relaxing back to zero current at
  ss_cold_high_supply after a 1 us ramp (see `bias-threshold-startup.md`). That crossing has been a corner of
  `signoff/rhizo_mixer.toml` since.
