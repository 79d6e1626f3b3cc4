# Mismatch samples read before they settle

## What failed

Every gain row reads a single-bin DFT over 10 to 20 ns of a transient that starts from the operating point.
In the mismatch samples that window did not give the settled gain. With the spread bench's stimulus at
ff_hot_low_supply and -40 C on the grounded load, run for 500 ns, the gain read at 10 to 20 ns differed from
the gain at 490 to 500 ns by -0.175 to +0.106 dB over the ten samples, and the samples took about 240 ns to
settle.

## Cause

The operating point is taken with the LO static, so the quad sits balanced. A balanced quad turns its devices'
threshold mismatch into a differential current at the IF nodes, while a switching quad averages most of it away.
When the LO starts, the IF nodes' differential DC therefore steps, by up to 7.7 mV in the ten samples (sample 6),
and their common mode steps by about -4.6 mV as the gm devices see the quad sources' running level. The IF
buffer's input coupling (2 pF with 50 kohm, 100 ns) hands the step to the pair and lets it decay, X follows it
with the buffer's gain (1.6 mV per mV), and the follower's coupling (2 pF with 50 kohm) hands X's move on to
if_out. In the rows' window if_out's DC is still drifting, by up to 1.6 mV over the 10 ns.

Most of the error was that drift, not a change of gain. A single-bin DFT over one IF period reads a drift of D
across the window as D/pi of tone, and with an IF of about 19 mV at if_out the 1.2 to 1.6 mV drift of sample 6
read as -0.175 dB. With the straight line through the window's ends taken out before the DFT, the same runs gave
window errors of +0.014 to +0.027 dB. Of that, about +0.02 dB was common to every sample and came from the gm gates: the LO's start kicks their DC
through Cgd by about 0.45 mV, and the gate feed (10 kohm against 2.26 pF, 22 ns) still held 0.23 mV of it at
10 to 20 ns, 0.2 % of gm current. The rest, up to about +0.01 dB, is the buffer pair's real gain change with its
input's common mode and offset while the coupling recharges, about -0.0012 dB per mV of common mode and
+0.003 dB per mV of offset in the buffer alone.

The buffer's couplings cannot be made to settle by 10 ns. A high-pass well below the 50 to 200 MHz IF recovers
from a DC step in 1/(2 pi f) or longer, which is 32 ns even at 5 MHz, and the bias resistors already load the IF
nodes (50 kohm costs 2 % of gain; 10 kohm would cost 0.8 dB). A DC-coupled buffer is a new topology: at ss_cold
the IF nodes sit at 1.28 V against the pair's gates at 0.88 V, and the follower's gate sits at 1.51 V, 0.84 V
above X.

## Fix

- `measure.tone_amplitude` takes the line through the window's two ends out of the samples before the DFT.
  The windows hold whole periods of every tone, so a settled signal ends where it starts and the line is zero.
  The decays here are nearly straight over 10 ns, and the endpoints of the transient's waveform agreed with a
  smooth estimate of the drift (from the means of overlapping windows) to about 1 uV.
- gm_bias's gate feed went from 10 kohm to 2.5 kohm, which settles the gates in 6 ns. The RF coupling's corner
  moves from 8 to 32 MHz, far below 2.5 GHz, and the gain, which is taken at the gates, does not change. The
  gm_bias replica loop's phase margin rose from about 95 to 111 to 115 deg (`loops` at the five corners).
  On the held-quad noise estimate of that commit the figure rose from 18.9 to 19.6 dB at tt, because it
  counted the gate feed's noise at 100 MHz. The estimate over held LO phases takes the feed at the RF, where
  the gates see the 57 ohm source and the feed adds little.

- The whole-circuit benches preset the buffer's two couplings. `benches/stimulus.inc`, which every bench with
  the mixer under `xdut` includes, adds three bench switches that hold the buffer's input gates at their
  common-mode bias and the follower's gate at its replica level until 5 ns, and open over 5 to 6 ns to
  1e15 ohm. The LO and RF run from 0, so each coupling is charged to the running IF level when the switches
  open, and the window starts 4 ns later with nothing left to recharge. The switches are bench elements on the
  buffer's inner nets (`xdut.xib.gp`, `gn`, `fg`, `cm`, `fgr`), open during every window, and cost nothing in
  CPU time. If the buffer's nets are renamed, the switches land on new, floating nets and the run fails.
  `--at settle_assist=0` runs a bench without them.

A longer settle before the window was not taken. The buffer's tail takes 240 ns, which would make the spread
bench about 13 times as long. Nor was the buffer made DC-coupled, for the levels above.

## Long runs

The settling bench (`benches/blocks/settling.sp`) runs the spread bench's stimulus at one temperature and load
and prints the gain in windows of 10 ns every 40 ns, the window error (the gain at 10 to 20 ns less the last
window's) and how far each DC level moves between the two. It takes the shared stimulus, preset included.

"Window" is the gain at 10 to 20 ns and "settled" the gain in the run's last 10 ns. The first rows are the
design of 0094357 with the plain DFT (commit ea7da59) and the state after the line removal and the gate feed
alone (commit 105604b), where the worst sample, sample 6, missed by up to 0.036 dB. The last four rows are with
the coupling preset, on the commit that adds it.

| Corner, temperature, load | Fix | Run | Window less settled, 10 samples | Largest gap of any later window | Sample 6, window and settled |
|---|---|---|---|---|---|
| ff_hot_low_supply, -40 C, grounded | none | 500 ns | -0.175 to +0.106 dB | | 6.474 and 6.649 dB |
| ff_hot_low_supply, -40 C, grounded | line, gate feed | 500 ns | +0.005 to +0.018 dB | | 6.666 and 6.648 dB |
| ff_hot_low_supply, -40 C, AC-coupled | line, gate feed | 500 ns | +0.002 to +0.021 dB | | 6.393 and 6.373 dB |
| ss_cold, -40 C, grounded | line, gate feed | 300 ns | +0.007 to +0.021 dB | | 9.506 and 9.484 dB |
| ss_cold, -40 C, AC-coupled | line, gate feed | 300 ns | +0.002 to +0.036 dB | | 9.078 and 9.042 dB |
| ff_hot_low_supply, -40 C, grounded | all three | 500 ns | +0.003 to +0.005 dB | +0.005 dB | 6.651 and 6.647 dB |
| ff_hot_low_supply, -40 C, AC-coupled | all three | 500 ns | -0.001 to +0.001 dB | +0.001 dB | 6.373 and 6.372 dB |
| ss_cold, -40 C, grounded | all three | 300 ns | +0.001 to +0.003 dB | +0.007 dB | 9.484 and 9.483 dB |
| ss_cold, -40 C, AC-coupled | all three | 300 ns | +0.004 to +0.006 dB | +0.010 dB | 9.047 and 9.042 dB |

With the preset every sample's window is within 0.006 dB of its settled gain, against the 0.02 dB that the
mismatch rows need. The later windows wander by up to 0.010 dB at ss_cold as lo_bias's common-mode filter and
the bias nodes drift by about 1 mV, which the preset does not touch. At ff_hot_low_supply the gain at 290 to
300 ns was within 0.0015 dB of the gain at 490 to 500 ns in every sample of the earlier runs.

The 200 mVpp level of the mixer bench was run long at tt with nominal devices (200 ns, `--at rf_leg=0.0541`,
the leg that the mixer bench sets there): with the preset its window is 0.001 dB (grounded) and 0.014 dB
(AC-coupled) from the settled gain, and without it 0.015 and 0.020 dB.

Runs, with the preset:

    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 --at coupled=0,1 -j 6
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 -j 6
    signoff sim signoff/rhizo_mixer.toml settling --corner tt --samples 0 --at coupled=0,1 --at stop=2e-7 --at rf_leg=0.0541 --at settle_assist=0,1

The earlier rows were run as `signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply
--samples 10 --at temp=-40 --at coupled=0,1 -j 3` and the same at ss_cold with `--at stop=3e-7`.

## Other benches

These checks were made before the coupling preset. Each bench below was copied into a scratch folder (not kept) with its transient run to 200 ns and, where it
sweeps, with a few of its points, and run at tt with nominal devices on commit 105604b. Each figure was read
from the bench's own window and from the run's last window of the same length, with the DFT of that commit.
The model's and the compression run's decks were taken from a run of the `model` bench and cut to the points
named. The plain DFT, without the drift taken out, is given for comparison.

| Bench, figure | Own window | Error | Plain DFT error |
|---|---|---|---|
| mixer, small signal, grounded and AC-coupled | 10 to 20 ns | +0.008, +0.009 dB | -0.037, -0.037 dB |
| mixer, 200 mVpp, grounded and AC-coupled | 10 to 20 ns | +0.016, +0.021 dB | +0.008, +0.013 dB |
| noise, running mixer's gain | 10 to 20 ns | +0.008 dB | -0.037 dB |
| chain, total, core, buffer, follower | 10 to 20 ns | +0.008, +0.001, +0.008, -0.002 dB | -0.037, +0.005, -0.013, -0.029 dB |
| core_alone (extracted core, `mixer_core.toml`) | 10 to 20 ns | +0.003 dB | +0.004 dB |
| lo_level, -6 and +3 dBm, both loads | 10 to 20 ns | +0.002 to +0.015 dB | -0.018 to -0.063 dB |
| if_frequency, 50 and 200 MHz, both loads | 10 to 50 ns | +0.005 to +0.008 dB | -0.016 to +0.087 dB |
| compression, -30 and 0 dBm, both loads | 10 to 20 ns | -0.009 to +0.010 dB | -0.037 to -0.004 dB |
| compression, +4 dBm, grounded and AC-coupled | 10 to 20 ns | -0.107, -0.194 dB | -0.149, -0.240 dB |
| if_buffer, 0.25 V peak at X, both loads | 20 to 40 ns | -0.001, -0.003 dB | -0.005, -0.007 dB |
| model, running deck at 27 C, switching factor and IF port | 3 to 13 ns | -0.023, +0.003 dB | not read |
| compression.py, core at -30 and +3 dBm | 5 to 15 ns | +0.007, +0.016 dB | +0.006, +0.017 dB |
| compression.py, buffer, largest amplitude, grounded and AC-coupled | 5 to 15 ns | +0.018, +0.077 dB | +0.024, +0.084 dB |

The mismatch rows read the mixer's small-signal gain and the spread, which the long runs above check in their
samples. The deepest compression points, at +4 dBm and at the buffer's largest amplitude, move by 0.08 to
0.19 dB as the couplings recharge under a large swing. They lie beyond the 1 dB point, where the curves and the
compression fit are read, but the top of the datasheet's compression curve is not settled.

## Not run

The long runs cover ff_hot_low_supply at -40 C and ss_cold at its own -40 C, on both loads. The spread's other
temperatures, ff_hot_low_supply at 85 C (the mixer bench's condition there), tt and ff_hot were not run long,
and neither was the mixer bench's 200 mVpp level in mismatch samples. The other benches' table was not run
again with the preset. The other benches were checked at tt only,
with nominal devices, and the sweeps at a few of their points. The noise estimate of 19.6 dB is from the
scratch copy of the noise bench at tt (its .noise part is the bench's own), not from the bench itself.
