# Weak-LO row, attempt 1: the bleed's share

The quad's overdrive sets how well a -6 dBm LO switches it, and the bleed sets the quad's current. We ran the
core with half, a third and a quarter of each gm side bled, the 60 um quad and the earlier IF buffer, on the
schematic (`signoff sim sweeps/datasheet.toml lo_level --corner ff_hot_low_supply --samples 0 --schematic`,
half bled on commit b4c9e7f, the others with the input mirror's split changed on the same tree).

| Bleed | -6 dBm LO gain at ff_hot_low_supply | signal_ratio at ss_cold |
|---|---|---|
| half | 2.42 dB | 1.08 |
| a third | 2.05 dB | 0.85 |
| a quarter | 1.54 dB | 0.74 |

More bleed helps the weak LO, but past a quarter the 200 mVpp peak signal current exceeds 0.8 of the quad's
current at ss_cold (finding R23), so a quarter was kept. Best figure within the other rows: 1.54 dB.
