# IF buffer: gain against temperature and corner

## What failed

With the mirror-conductance fix in place, the whole mixer missed two rows. At ff_hot its conversion
gain was 1.91 dB against the 3 dB floor, and over -40 to 85 C it moved by 3.0 dB at the ff corner and
1.3 dB at tt against the 1.2 dB limit. The buffer's gain from the IF nodes to X was only 0.22 to
0.67 dB at the ff corner, 2.6 dB below ss.

## Cause

The buffer's gain was set by R_XY in parallel with the output resistance of the L = 0.15 um PMOS
mirror, and that resistance is about 35% lower at ff than at tt. The core's own gain falls with
temperature (the quad switches less well at hot with a 0 dBm LO), by 1.2 dB at ss, 1.9 dB at tt and
3.2 dB at ff, and the buffer rose by only 0.2 to 0.6 dB over the same range.

Kit sweeps show what the buffer can use. With the bias rising at about +2800 ppm/K, the gm of an
L = 0.15 um NMOS at 0.1 to 0.5 uA/um rises from -40 to 85 C by 0.9 to 1.3 dB at tt, 1.0 to 1.7 dB
at ff and -0.1 to 0.7 dB at ss. At 2 uA/um and above, or at L of 0.18 um or more, it is flat or falls. The
output resistance of an L = 0.15 um PMOS also rises by about 1 dB over the range, while longer PMOS
lose resistance at hot. A gm-dominated pair cannot take the IF swing, though: at 200 mVpp the IF
nodes carry about 0.19 V peak differential at ss, -40 C (0.1 V peak at the gates and 5.4 dB of core
gain), so most of the pair's transconductance must
still come from the degeneration resistor.

## Fix

We kept the structure and moved the sizes. The pair is four times wider (300 um, about 0.8 uA/um at
tt) so that its gm carries part of the gain and rises at hot, the tails went from 8 to 10 times
ibias, and the degeneration resistor went from 700 to 350 ohm. The mirror stays at L = 0.15 um but is
narrower (190 um), and R_XY stays at 4 kohm. The follower sink went from 24 to 32 times ibias,
because the higher gain at ss, -40 C puts about 0.26 V peak on an AC-coupled load.

Whole-mixer chain (`chain` bench, gain split by a 100 MHz and 2.5 GHz DFT, grounded load), before
and after:

| Corner, temperature | Core (dB) | IF to X (dB) | X to if_out (dB) | Total before (dB) | Total after (dB) |
|---|---|---|---|---|---|
| tt, -40 C | 5.33 | 3.83 | -1.31 | 5.89 | 7.85 |
| tt, 27 C | 4.33 | 4.45 | -1.39 | 5.19 | 7.39 |
| tt, 85 C | 3.48 | 4.76 | -1.42 | 4.59 | 6.83 |
| ss, 1.62 V, -40 C | 4.96 | 5.11 | -1.29 | 6.92 | 8.79 |
| ss, 1.62 V, 27 C | 4.38 | 5.63 | -1.30 | not run | 8.70 |
| ss, 1.62 V, 85 C | 3.80 | 5.80 | -1.31 | 6.40 | 8.29 |
| ff, 1.98 V, -40 C | 5.83 | 2.40 | -1.29 | 4.93 | 6.94 |
| ff, 1.98 V, 85 C | 2.67 | 3.31 | -1.58 | 1.91 | 4.40 |

The core column is the one after the change. The wider pair loads the IF nodes and costs the core
about 0.25 dB.

From these points the spread is 1.02 dB at tt, 0.50 dB at ss and 2.54 dB at ff, where it was 1.30,
0.52 and 3.02 dB.

## Still open

The ff spread still misses the 1.2 dB limit. The buffer now rises by 0.8 to 1.0 dB at every corner,
and the core falls by 3.2 dB at ff, so about 1 dB more has to come from the core's own slope at ff.
A steeper rise in the buffer would need a pair gm that dominates its transconductance, which breaks
the 1 dB compression row at ss, -40 C.

Most of the core's fall at hot turned out to come from the quad's output conductance at L 0.15 um. With the
quad at L 0.25 um the ff spread is 0.41 dB, and the pair's body is now at its source (`gain-margin.md`).
