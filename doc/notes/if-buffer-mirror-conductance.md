# IF buffer: mirror output conductance at X

## What failed

The first netlist of `if_buffer` used the planned values, R_XY = 2 kohm and a 1 kohm degeneration
resistor, with 0.2 mA tails. Its gain from the IF nodes to X at 100 MHz was -3.1 dB at tt, where the
budget asks for +2.0 dB. The whole buffer gave -4.7 dB into 1 kohm parallel 2 pF.

## Cause

The PMOS mirror uses L = 0.15 um so that its Vsg stays low at ss, -40 C. At that length its output
conductance is large: 0.38 mS at 0.2 mA (about 2.6 kohm), and the pair device adds about 0.07 mS
through its degeneration. With the diode node Y held at signal ground, the signal current i of each
side gives

    v_X = i * R_XY / (1 + g_o * (R_XY + 1/gm_p) / 2)

so the effective transimpedance cannot exceed about 2/g_o (4.4 kohm), and at R_XY = 2 kohm it was
only 1.3 kohm. The source-degenerated pair also lost about 12% of its gm to body effect.

## Fix

R_XY was raised to 4 kohm and the degeneration resistor cut to 700 ohm, keeping the tails at
0.2 mA. The effective transimpedance is then about 2 kohm, which is the value the plan assumed, and
the peak signal current at 0.25 V at X stays at about 125 uA a side. The follower coupling capacitor
was raised from 1 pF to 2 pF at the same time (the coupling divider was -0.63 dB).

Results from `signoff sim signoff/rhizo_mixer.toml if_buffer --corner CORNER` (ideal 25 uA bias,
inputs through 480 ohm, grounded 1 kohm parallel 2 pF load, estimated wire loads included):

| Corner | IF nodes to X (dB) | IF nodes to if_out (dB) | Compression at 0.25 V at X (dB) |
|---|---|---|---|
| tt | +1.99 | +0.62 | -0.26 |
| ss_cold | +2.93 | +1.70 | -0.18 |
| ff_hot | +0.94 | -0.67 | -0.40 |

## Still open

The output conductance also makes the gain depend on the corner. ff_hot is 1.3 dB below tt and
misses the -0.6 dB target for the buffer chain by 0.07 dB. With the bias held at 25 uA the gain at
tt rises by 0.63 dB from -40 to 85 C, which the mixer's weighting has to absorb. A lower mirror
density would raise the PMOS output resistance only slowly and adds capacitance at X, so the next
step is to look at a larger R_XY against the pole at X, or at sharing the gain with a lower
degeneration resistor.

The corner and temperature dependence is taken up in `if-buffer-temperature-slope.md`.
