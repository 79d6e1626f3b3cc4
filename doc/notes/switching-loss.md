# Switching loss at 0 dBm LO

## What failed

The first core, with 1.25 mA a side, 60 um quad devices and 480 ohm loads, converted at +4.2 dB from the
differential RF at the gm gates to the differential IF nodes at tt, where the budget called for about +7.2 dB
(ideal core gain less 0.6 dB of switching). The static RF-to-IF gain with the quad held in one state was +11.6 dB
at 100 MHz, so the ideal switched gain is +7.6 dB and the loss from the sine LO was 3.4 dB.

## Cause

A 0 dBm LO puts only about 0.29 V peak of differential swing on the quad gates. A DC sweep of one quad pair at
0.625 mA steers half its current at 0.1 V of differential gate voltage, so the pair spends a large part of each LO
period between states, and a static steering curve alone already costs 1.35 dB at 0.29 V. The rest is dynamic:
with an ideal square LO of the same peak the core reached +6.2 dB, and with a square LO of 0.6 V peak +6.7 dB.
Widening the quad lowers its overdrive but adds capacitance at the gm drains, and the gain peaked near 60 um
(4.4, 4.7 and 4.3 dB for 30, 60 and 120 um at 0.75 mA).

## Fix

The gm current was cut from 1.25 mA to 0.75 mA a side at the same current density (75 um gm devices, R_S and
R_L scaled so gm*R_S stays 0.6 and I_D*R_L 0.6 V). The gain of a degenerated stage with a fixed I_D*R_L does not
depend on the current, and the quad switches more sharply at lower current, so the core gained 0.5 dB
(+4.7 dB at tt) and 1 mA of supply current. The buffer carries more of the gain than first budgeted. The cost is
noise, because the gm stage's input-referred noise rises with the lower gm.

Runs: `signoff sim signoff/rhizo_mixer.toml core --corner tt` with the core block bench, and with throwaway
diagnostic decks (quad held in one state, DC steering sweep, ideal square LO) that were not kept, at tt only.

## Later changes

The 0.75 mA a side did not last. The gm bias weighting (`gm-bias-weighting.md`) settled at 71 uA into
gm_bias, so the pair now runs at 0.43 mA a side at tt with the same 75 um devices and R_S, and gm*R_S is about
0.6. R_L went from 800 ohm to 1.07 kohm (I_D*R_L of 0.46 V at tt), and the quad from L 0.15 um to L 0.25 um at
the same 60 um. At L 0.15 um the output conductance of the quad's conducting pair loaded the IF nodes through
each LO crossing and took 2.6 dB at tt and 3.3 dB at ff, 1.62 V, 85 C against the static gain times 2/pi
(`gain-margin.md`). The core bench now holds its ideal bias at the tt values (71 uA and 51 uA) and prints
core_gain_db, which is 5.31 dB at tt with the present cells.
