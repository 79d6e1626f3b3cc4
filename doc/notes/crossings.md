# Crossings outside the locked corners

The locked corners pair slow devices with high-resistance passives, low supply and cold, and fast devices
with low-resistance passives, high supply and hot. The specification's ranges allow other crossings, so the
whole-circuit benches were run once at six of them with `sweeps/crossings.toml` (`make crossings`). Each of
these benches holds every block, so no block bench was run separately there.

| Crossing | Devices, passives, supply, temperature | Gain (dB) | Spread (dB) | 200 mVpp delta (dB) | Start-up error (%) | Headroom, 4 samples |
|---|---|---|---|---|---|---|
| ss_lowres_cold | ss, low R and C, 1.62 V, -40 C | 6.69 | 0.28 | -0.45 | 0.0008 | pass, 165 mV worst |
| ss_highres_hot | ss, high R and C, 1.62 V, 85 C | 6.40 | 0.28 | -0.32 | 0.0000 | pass, 254 mV worst |
| ss_cold_high_supply | ss, high R and C, 1.98 V, -40 C | 7.56 | 0.24 | -0.54 | 0.0016 | not run |
| ff_lowsupply_hot | ff, low R and C, 1.62 V, 85 C | 3.14 | 0.73 | -0.22 | 0.0000 | pass, 282 mV worst |
| ff_highres_hot | ff, high R and C, 1.62 V, 85 C | 3.15 | 0.29 | -0.30 | 0.0000 | pass, 262 mV worst |
| tt_lowres_lowsupply_hot | tt, low R and C, 1.62 V, 85 C | 5.11 | 0.12 | -0.22 | 0.0000 | pass, 281 mV worst |

The gain is the worse of the grounded and AC-coupled loads, and the spread sweeps -40 to 85 C at the
crossing's devices, passives and supply. The last row is the hot, low-supply, low-resistance case that the
design review asked for (R5). With the LO at its common mode, every gm and quad device keeps at least
281 mV of saturation margin there.

The first pass found the threshold reference relaxing back to zero current at ss_cold_high_supply after a
1 us ramp (see `bias-threshold-startup.md`). That crossing is now a corner of `signoff/rhizo_mixer.toml`, and
its row comes from the whole sign-off. Every other figure above is from `make crossings` after that fix.

The thinnest margin is the gain with fast devices at 1.62 V and 85 C, 0.14 dB above the 3 dB row. Its
cause has not been split between the core and the buffer yet.
