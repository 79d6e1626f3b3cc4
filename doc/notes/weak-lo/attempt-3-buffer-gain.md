# Weak-LO row, attempt 3: more gain at ff from the IF buffer

The IF buffer was rebuilt on a common tail with a degenerated mirror and a push-pull sink (commit 8e9178a,
merged), which raised the gain at ff_hot_low_supply by about 0.35 dB at every LO level. On the extracted core
the row reads 2.40 dB at ff_hot_low_supply (`signoff run signoff/rhizo_mixer.toml` in the CI run on f802cf2),
against 2.13 dB with the earlier buffer on the schematic.

An LO amplifier was not tried in the circuit. A class-A stage that doubles the swing on the 80 um quad's gates
needs about 2.3 mA of tail, scaled from the 1.7 mA that finding R50 gives for 0.2 pF a phase, and the supply row
leaves 0.7 mA at tt (5.79 of 6.5 mA). Best figure: 2.40 dB.
