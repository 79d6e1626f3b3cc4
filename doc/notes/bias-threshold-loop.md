# Threshold reference loop

## Break point

The first loop bench broke the loop at M1's gate and found a return ratio of -7 at low frequency, as if the loop were positive. M1's PMOS load is a copy of the loop current, so a second loop runs from M1's drain through M2 and the mirror back to M1's drain. That loop is positive and has a gain of about gm*ro. With M1's gate broken it is left alone and makes the reference circuit unstable, so the return ratio at that break has no usual phase margin. The circuit itself is stable because gm1*R is above one.

We now break the loop at M2's drain. Both loops pass through it, the circuit with that break is stable, and the return ratio is positive at low frequency (about 52 dB).

## Compensation

With 1.8 pF at M1's drain the margin was 33 deg at tt. The second pole sits at the resistor node, where 80 kohm meets M1's gate, the sense gate and the resistor's own capacitance. We narrowed the resistor to 0.5 um (a quarter of the area), shrank the sense device and raised the capacitor. With M1 at w = 4 um and 5 pF the margins are 62 deg (tt), 56 deg (ss_cold) and 66 deg (ff_hot), from `signoff sim signoff/rhizo_mixer.toml loops --corner CORNER`. M1 at w = 8 um with 3.2 pF gave 30 deg at ss_cold.

## Mirror size after the matching change

Longer PMOS mirror fingers would have matched the falling current better, but they load vp, where the loop's
second pole sits. With fingers of w=16 l=2 the margin fell to 13 deg at ss_cold_high_supply and 21 deg at tt,
and with w=8 l=1 to 40 deg and 48 deg. The mirror therefore stays at w=4 l=0.5, and the narrower resistor
(w = 0.35 um) leaves 58.5 deg (ss_cold_high_supply) to 69.2 deg (ff_hot_low_supply), from
`signoff sim signoff/rhizo_mixer.toml loops --corner C` at all five corners.
