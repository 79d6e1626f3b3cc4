# Weak-LO row, attempt 2: the quad's width

A wider quad has less overdrive at the same current. With a quarter bled and the earlier IF buffer, on the
schematic (`signoff sim sweeps/datasheet.toml lo_level --corner ff_hot_low_supply --samples 0 --schematic`, on
the tree of commit 7106b9a with the quad's width and lo_bias's replica scaled):

| Quad device | -6 dBm LO gain at ff_hot_low_supply | 0 dBm gain at tt | 0 dBm gain at ff_hot_low_supply |
|---|---|---|---|
| 60 um | 1.54 dB | 8.72 dB | 5.96 dB |
| 80 um | 2.13 dB | 8.66 dB | 6.05 dB |
| 100 um | 2.36 dB | 8.53 dB | 6.00 dB |
| 120 um | 2.41 dB | 8.38 dB | 5.89 dB |

The gain with a weak LO saturates near 2.4 dB, while the drain capacitance takes gain at 0 dBm. 80 um was
kept. Best figure: 2.41 dB at 120 um.
