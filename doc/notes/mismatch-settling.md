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
- gm_bias's gate feed went from 10 kohm to 2.29 kohm, its value in ngspice. Against the gates' 2.3 pF that is a
  time constant of about 5.3 ns, so about 15 % of the LO's kick is left at 10 ns. The RF coupling's corner
  moves up to about 30 MHz, far below 2.5 GHz, and the gain, which is taken at the gates, does not change. The
  gm_bias replica loop's phase margin rose from about 95 to 111 to 115 deg (`loops` at the five corners).
  On the held-quad noise estimate of that commit the figure rose from 18.9 to 19.6 dB at tt, because it
  counted the gate feed's noise at 100 MHz. The estimate over held LO phases takes the feed at the RF, where
  the gates see the 57 ohm source and the feed adds little.

- The whole-circuit benches preset the buffer's two couplings. `benches/stimulus.inc`, which every bench with
  the mixer under `xdut` includes, adds three bench switches that hold the buffer's input gates at their
  common-mode bias and the follower's gate at its replica level until 3 ns, and open at 3.5 ns to 1e15 ohm
  (`assist_open`). The LO runs from 0, so each coupling holds the LO's running charge when the switches open.
  The RF starts at 4 ns (`rf_start`), after they have opened, which leaves the IF path 6 ns to reach its full
  level before the window. A switch that opens while the RF runs leaves its coupling charged to the IF's value
  at that instant rather than to its mean, and that offset then decays through the window. With the RF from 0
  the window read 0.060 and 0.076 dB low at 0 dBm and 0.007 and 0.030 dB low at -5 dBm (grounded and
  AC-coupled load, tt, against the last 10 ns of 300 ns), with the follower's gate 23 to 25 mV below its level
  at the end. The next section gives how the two times were chosen. The switches are bench elements on the buffer's inner nets
  (`xdut.xib.gp`, `gn`, `fg`, `cm`, `fgr`), open during every window, and cost nothing in CPU time.
  `--at settle_assist=0` runs a bench without them.

  A switch on a net that the buffer does not have does not make the run fail. ngspice makes a new, floating
  node for the name, the switch then does nothing, and the run exits 0 with the gain of a bench without the
  preset. With the three held nets renamed in a scratch copy of the stimulus, the mixer bench printed
  8.266 dB at tt, the same as with `--at settle_assist=0`, against 8.263 dB with the preset. A test therefore
  finds each preset net in the buffer's netlist. The runs behind these figures are listed with the 0 dBm
  residual below.

A longer settle before the window was not taken. The buffer's tail takes 240 ns, which would make the spread
bench about 13 times as long. Nor was the buffer made DC-coupled, for the levels above.

## Long runs

The settling bench (`benches/blocks/settling.sp`) runs the spread bench's stimulus at one temperature and load
and prints the gain in windows of 10 ns every 40 ns, the window error (the gain at 10 to 20 ns less the last
window's) and how far each DC level moves between the two. It takes the shared stimulus, preset included.

"Window" is the gain at 10 to 20 ns and "settled" the gain in the run's last 10 ns. The first rows are the
design of 0094357 with the plain DFT (commit ea7da59) and the state after the line removal and the gate feed
alone (commit 105604b), where the worst sample, sample 6, missed by up to 0.036 dB. The last four rows are with
the coupling preset, on the commit that adds it (5926d80), where the RF still ran from 0.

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

Runs, with the preset:

    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 --at coupled=0,1 -j 6
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 -j 6

The earlier rows were run as `signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply
--samples 10 --at temp=-40 --at coupled=0,1 -j 3` and the same at ss_cold with `--at stop=3e-7`.

## Large RF levels and the RF's start

The rows above are at -30 dBm with the RF running from 0, where the IF that the switches caught was small. At
large levels it was not (previous section), so the RF now starts after the switches open. Every run in this
section is against the last 10 ns of a 300 ns run, with the settling bench at 0 dBm (`rf_leg=0.158`), -5 dBm
(0.0889) and the mixer bench's 200 mVpp level. That level's leg is the one that the mixer bench prints as
`large_leg` in its `op_levels.txt` at the same corner and temperature: 0.0550 at tt, 0.0545 at ss_cold and
0.0558 at ff_hot_low_supply, -40 C, about -9.2 dBm.

The first try opened the switches at 5.5 ns and started the RF at 6 ns (commit b2c9d89). That left the IF
path's own start in the window. The IF nodes, the buffer and the follower need about 6 ns at ss_cold to bring a
newly started IF to its full level, and with 4 ns the small-signal window read 0.019 to 0.027 dB low over the
ten samples at ss_cold on both loads, where it had read 0.001 to 0.006 dB high with the RF from 0. Moving the
window later would have lengthened every transient, so the preset opens earlier instead. A grid of the two
times with nominal devices at tt, ss_cold and ff_hot_low_supply (-40 C), on both loads, gave these ranges of
window error:

| Switches open, RF starts | -30 dBm | 200 mVpp | -5 dBm |
|---|---|---|---|
| 5.5 ns, 6 ns (b2c9d89) | -0.008 to -0.006 dB at tt, -0.027 to -0.019 dB at ss_cold (samples) | -0.032 to +0.022 dB | -0.036 to +0.023 dB |
| 4.5 ns, 5 ns | +0.005 to +0.011 dB | +0.016 to +0.038 dB | +0.025 to +0.071 dB |
| 3.5 ns, 4 ns (chosen) | +0.007 to +0.014 dB | -0.001 to +0.016 dB | -0.028 to +0.025 dB |
| 2.5 ns, 3 ns | +0.007 to +0.016 dB | +0.018 to +0.045 dB | +0.028 to +0.086 dB |

The last three rows ran with the stimulus of commit 32a2a9b, where the two times are parameters
(`assist_open` and `rf_start`) set here by `--at`, with ff_hot_low_supply at 300 ns. The first row's -30 dBm
figures are the other benches' check at tt (200 ns) and the ss_cold samples, and its large levels ran at
500 ns at ff_hot_low_supply. At large levels the error moves
with the phase at which the IF starts, as well as with the time, so the grid does not fall in a smooth order.
The chosen times keep -30 dBm within 0.014 dB and 200 mVpp within 0.016 dB at every corner tried. Part of
the small-signal error that every row shares is the drift of the later windows, which the preset does not
touch (the gain at 50 ns is 0.004 to 0.005 dB above the gain at 300 ns at ss_cold).

With the chosen times, on commit 32a2a9b:

| Corner, temperature | Level | Window less settled, grounded and AC-coupled | Largest gap of any later window | input_cm, window less last |
|---|---|---|---|---|
| tt, 27 C | 0 dBm | -0.046, -0.070 dB | -0.046, -0.070 dB | -55.9 mV |
| tt, 27 C | -5 dBm | +0.016, +0.005 dB | +0.016, +0.011 dB | -19.5 mV |
| tt, 27 C | 200 mVpp | +0.014, +0.009 dB | +0.014, +0.009 dB | -8.9 mV |
| ss_cold, -40 C | 0 dBm | -0.054, -0.199 dB | +0.119, -0.199 dB | -70.1 mV |
| ss_cold, -40 C | -5 dBm | +0.025, -0.028 dB | +0.043, -0.028 dB | -24.9 mV |
| ss_cold, -40 C | 200 mVpp | +0.014, -0.001 dB | +0.014, +0.007 dB | -11.2 mV |
| ff_hot_low_supply, -40 C | 0 dBm | -0.076, -0.081 dB | -0.076, -0.081 dB | -65.1 mV |
| ff_hot_low_supply, -40 C | -5 dBm | +0.009, +0.003 dB | +0.017, +0.016 dB | -22.6 mV |
| ff_hot_low_supply, -40 C | 200 mVpp | +0.016, +0.011 dB | +0.016, +0.011 dB | -10.4 mV |

Over the ten mismatch samples, with the nominal devices' 200 mVpp leg:

| Corner, temperature, load | Level | Window less settled, 10 samples |
|---|---|---|
| ss_cold, -40 C, grounded | -30 dBm | +0.011 to +0.016 dB |
| ss_cold, -40 C, AC-coupled | -30 dBm | +0.008 to +0.020 dB |
| ff_hot_low_supply, -40 C, grounded | -30 dBm | +0.008 to +0.010 dB |
| ff_hot_low_supply, -40 C, AC-coupled | -30 dBm | +0.006 to +0.010 dB |
| ss_cold, -40 C, grounded | 200 mVpp | +0.010 to +0.019 dB |
| ss_cold, -40 C, AC-coupled | 200 mVpp | -0.009 to +0.012 dB |
| ff_hot_low_supply, -40 C, grounded | 200 mVpp | +0.014 to +0.018 dB |
| ff_hot_low_supply, -40 C, AC-coupled | 200 mVpp | +0.009 to +0.014 dB |

In every sample the -30 dBm window is within 0.020 dB of its settled gain and the 200 mVpp window within
0.019 dB. The small-signal errors are 0.005 to 0.015 dB larger than with the RF from 0, and of one sign, so
they lift the gain rows by about as much and move the spread by less. The 200 mVpp row's delta moves by
0.02 dB at most, against its 0.36 dB of margin. At 0 dBm the window still misses by 0.046 to 0.199 dB, which
the next section takes apart.

Runs with the chosen times, on commit 32a2a9b:

    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 -j 8
    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 --at coupled=0,1 --at stop=3e-7 -j 8
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.054497 -j 8
    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.0557918 -j 8
    signoff sim signoff/rhizo_mixer.toml settling --corner tt,ss_cold --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158,0.0889,0.0549714 -j 8
    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 0 --at temp=-40 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158,0.0889,0.0557918 -j 6

The grid ran the first two of these with `--at assist_open=2e-9,3e-9,4e-9` and `--at rf_start` 1 ns later,
at -30 dBm, -5 dBm and a 200 mVpp leg of 0.055 (the mixer bench's leg at tt, within 1.5 % of the others).
The first try's runs, on commit b2c9d89 (the last one on cfc09f5, whose benches are the same):

    signoff sim signoff/rhizo_mixer.toml mixer --corner tt,ss_cold --samples 0 -j 2
    signoff sim signoff/rhizo_mixer.toml mixer --corner ff_hot_low_supply --samples 0 --at temp=-40
    signoff sim signoff/rhizo_mixer.toml settling --corner tt --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158,0.0889,0.0549714 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158,0.0889,0.054497 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 0 --at temp=-40 --at coupled=0,1 --at rf_leg=0.158,0.0889,0.0557918 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 --at coupled=0,1 --at rf_leg=0.0889,0.0557918 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.0889,0.054497 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 -j 7

### What the preset with the RF from 0 did to the 200 mVpp row

The preset that caught the running IF also moved the 200 mVpp row. At ss_cold on the AC-coupled load it read
the 200 mVpp gain 0.088 dB high while the small-signal gain read 0.005 dB high, so the row's delta came out
about 0.08 dB better than the settled circuit's. With the chosen times the two windows read 0.014 and
-0.001 dB from their settled gains, and the CI runs show the deltas move by about that much:

| Corner | RF from 0: 200 mVpp and -30 dBm window less settled, AC-coupled | Delta in CI on fc00f7a | Delta in CI on 32a2a9b | Settled delta, AC-coupled |
|---|---|---|---|---|
| ss_cold | +0.088, +0.005 dB | -0.60 dB | -0.69 dB | -0.69 dB |
| ss_cold_high_supply | +0.059, +0.001 dB | -0.64 dB | -0.70 dB | -0.69 dB |

The settled deltas are the 300 ns runs' last windows at the nominal leg of ss_cold (0.0545), on both timings
(`signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold,ss_cold_high_supply --samples 0 --at
coupled=0,1 --at stop=3e-7 --at rf_leg=0.005,0.054497 --at assist_open=5e-9 --at rf_start=0 -j 8`, and the
same without the last two settings, on commit 32a2a9b). The ff corners' deltas moved the other way, from -0.26
and -0.29 dB to -0.20 and -0.21 dB. The 200 mVpp row keeps 0.30 dB to its limit at ss_cold_high_supply.

## The residual at 0 dBm

The runs of this section were made with the first try's times (switches open at 5.5 ns, RF at 6 ns) on commit
b2c9d89. With the chosen times the residual is of the same size (previous section).

At 0 dBm the RF's start moves the IF path's DC. At tt the IF nodes' common mode falls by 76 mV, reaches its
lowest point (17 mV below its final level) at about 9.5 ns and its final level at about 11 ns, and then stays
there. The input coupling hands 65 mV of the fall to the buffer's gates and pulls the replica's `cm` node down
by 22 mV through the bias resistors. Both recover over several hundred nanoseconds, and at 300 ns the gates are
still 8 mV below their level before the RF at tt and 19 mV at ss_cold. X rises by about 10 mV, which the
follower's coupling hands to `fg`. The buffer's mirror gate (`ibias_buf`) sits 0.7 to 3.0 mV below its final
level in the window and recovers with a time constant of about 25 ns. The window opened 4 ns after the RF
started and read the gain while all of these move. The gain rises by 0.06 dB (tt) to 0.28 dB (ss_cold, AC-coupled)
over the first 80 ns and then falls back over a microsecond.

The residual moves with the RF's start, not with the preset. With the RF started at 46 ns, 40 ns after the
switches open, the window at 50 to 60 ns (again 4 ns after the start) read the same gain as the benches'
window to within 0.005 dB, and its error against the last window was -0.045 and -0.050 dB at tt and -0.118
and -0.203 dB at ss_cold.

Scratch variants of the settling bench (not kept) split the residual further, at 0 dBm with nominal devices
and against each run's last 10 ns of 300 ns:

| Variant | tt, grounded and AC-coupled | ss_cold, grounded and AC-coupled |
|---|---|---|
| The benches' preset and RF at 6 ns | -0.044, -0.049 dB | -0.101, -0.195 dB |
| The same run read from 11 to 21 ns | -0.026, -0.028 dB | -0.054, -0.148 dB |
| Both couplings preset so that the RF's steps bring them to their settled charge | -0.038, -0.035 dB | -0.115, -0.118 dB |
| The gates' common mode held at `cm` by an ideal source that leaves the differential free | +0.013, +0.048 dB | +0.065, +0.158 dB |
| The switches held to 40.5 ns with the RF from 6 ns, window 50 to 60 ns | +0.025, +0.079 dB | not run |

The couplings' DC steps are only part of the residual. With both couplings preset for the RF's steps (the gates
at `cm` plus 65 mV at tt and 90 mV at ss_cold, `fg` below `fgr` by the step that X hands it, 9 mV at tt and 19
to 20 mV at ss_cold), input_cm moves by 8 mV instead of 57 mV at tt and `fg` by 1.5 mV instead of 9.5 mV, and
the gain settles by 50 ns. The window's error at tt hardly changes, and at ss_cold on the AC-coupled load it
falls from 0.195 to 0.118 dB. What remains is the RF's start itself. Reading the window 1 ns later takes 0.018
to 0.021 dB off the error at tt and 0.047 dB at ss_cold, while the IF nodes' common mode is still coming out of
its low point, and the rest settles over some 30 ns, as the buffer's mirror gate does. The couplings' slow
recovery mostly acts after the window. It lifts the gain 0.014 dB (tt) to 0.11 dB (ss_cold) above the last
window at 50 to 60 ns. Holding the gates' common mode alone turns the error positive, and in that run `fg` is
the only level that still moves by more than about 1 mV after 30 ns.

A longer preset with the RF running does not remove the residual. With the switches held to 40.5 ns while
the RF runs, the window at 50 to 60 ns read 0.025 and 0.079 dB high at tt. Closed switches do not hold the
gates' common mode, because the replica's `cm` node is not stiff and the coupling's current pulled it down by
60 mV. On opening they left the IF's instantaneous values on the couplings, 25 mV of differential offset at
the gates and `fg` 37 mV above `fgr` in the window. Such a preset would also move every window of the
whole-circuit benches back by about 35 ns, so their 20 ns transients would become about 55 ns and cost nearly
three times the CPU time.

A longer run does not give a firm settled gain at 0 dBm either. Against the last 10 ns of 1 us the window's
error is -0.036 and -0.039 dB at tt and -0.015 and -0.120 dB at ss_cold. At ss_cold the gain rises by 0.22 dB
over the first 90 ns and falls back over the microsecond, and on the AC-coupled load it still falls by
0.002 dB every 40 ns at 1 us.

Of the datasheet's figures the residual touches the compression curve's points near and above the 1 dB point,
which the compression bench reads over the same window. At tt the -5 dBm point is within 0.003 dB of its value
at 200 ns (next section), so the input P1dB at tt, between -5 and -4 dBm, moves by little. The -4 dBm point
itself was not run. At 0 dBm the window reads 0.05 dB low and at +4 dBm 0.19 and 0.30 dB low. At ss_cold the
datasheet's corner table puts the 1 dB point between the 200 mVpp and -5 dBm levels, where the AC-coupled
window reads up to 0.036 dB low, so the P1dB read there is slightly pessimistic. How far was not run. The
200 mVpp row is touched by at most the 0.039 dB above, and the residual does not reach the small-signal rows.

Runs, on commit b2c9d89:

    signoff sim signoff/rhizo_mixer.toml settling --corner tt,ss_cold --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158 --at rf_start=4.6e-8 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner tt,ss_cold --samples 0 --at coupled=0,1 --at stop=1e-6 --at rf_leg=0.158 -j 4
    signoff sim signoff/rhizo_mixer.toml settling --corner tt --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158,0.0889 --at rf_start=0 -j 4
    signoff sim signoff/rhizo_mixer.toml mixer --corner tt --samples 0 --at settle_assist=0

The variants and the renamed nets ran from a scratch configuration (`build/scratch/exp.toml`, not kept) whose
decks are the settling and mixer benches with a scratch copy of `benches/stimulus.inc`:

    signoff sim build/scratch/exp.toml settling_exp --corner tt,ss_cold --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158 --at cm_hold=1 --at cm_release=1 -j 4
    signoff sim build/scratch/exp.toml settling_exp --corner tt --samples 0 --at coupled=0,1 --at stop=3e-7 --at rf_leg=0.158 --at assist_open=4e-8 -j 2
    signoff sim build/scratch/exp.toml settling_precharge --corner tt --samples 0 --at coupled=0 --at stop=3e-7 --at rf_leg=0.158 --at in_level=0.95004 --at fg_level=1.6556
    signoff sim build/scratch/exp.toml mixer_renamed --corner tt --samples 0

The precharged runs on the other load and at ss_cold set `in_level` and `fg_level` in the same way (AC-coupled
at tt 0.95004 and 1.6557 V, at ss_cold 0.97001 V and 1.49498 V grounded, 1.49408 V AC-coupled).

## Other benches

Each bench below was copied into a scratch folder (not kept) with its transient run to 200 ns and, where it
sweeps, cut to a few of its points, and run at tt with nominal devices on commit 32a2a9b, with the chosen
preset and RF times. Each figure was read over the bench's own window and over the run's last window of the
same length, with the DFT of `rhizo.measure`. The noise bench's copy kept its running mixer and left out the
held phases' `.noise`.

| Bench, figure | Own window | Own window less last window |
|---|---|---|
| mixer, small signal, grounded and AC-coupled | 10 to 20 ns | +0.007, +0.006 dB |
| mixer, 200 mVpp, grounded and AC-coupled | 10 to 20 ns | +0.012, +0.007 dB |
| noise, running mixer's gain | 10 to 20 ns | +0.007 dB |
| chain, total, core, buffer, follower | 10 to 20 ns | +0.007, -0.001, +0.009, -0.002 dB |
| core_alone (extracted core, `mixer_core.toml`) | 10 to 20 ns | +0.003 dB (commit b2c9d89) |
| lo_level, -6 dBm, grounded and AC-coupled | 10 to 20 ns | +0.002, +0.002 dB |
| lo_level, +3 dBm, grounded and AC-coupled | 10 to 20 ns | +0.011, +0.011 dB |
| if_frequency, 50 MHz, grounded and AC-coupled | 10 to 50 ns | +0.005, +0.005 dB |
| if_frequency, 200 MHz, grounded and AC-coupled | 10 to 50 ns | +0.004, +0.004 dB |
| compression, -30 dBm, grounded and AC-coupled | 10 to 20 ns | +0.007, +0.006 dB |
| compression, -5 dBm, grounded and AC-coupled | 10 to 20 ns | +0.012, +0.001 dB |
| compression, 0 dBm, grounded and AC-coupled | 10 to 20 ns | -0.053, -0.076 dB |
| compression, +4 dBm, grounded and AC-coupled | 10 to 20 ns | -0.178, -0.313 dB |

Every figure up to -5 dBm is within 0.012 dB of its value at 200 ns. The compression points at 0 and +4 dBm
carry the residual of the previous section. core_alone has its own sources, with no preset and the RF from 0,
so it was run on commit b2c9d89 and not again. The if_buffer bench, the model's decks (`benches/model`) and
`rhizo/compression.py` also have their own sources and no preset, were not changed, and were not run again.

Runs, from scratch configurations that were not kept:

    signoff sim build/scratch/other.toml mixer_long noise_long chain_long lo_level_long if_frequency_long compression_long --corner tt --samples 0 -j 6
    signoff sim build/scratch/core.toml core_alone_long --corner tt --samples 0

## Not run

The small-signal long runs with the chosen times cover ss_cold at its own -40 C and ff_hot_low_supply at
-40 C, over the ten samples, at 300 ns (the earlier rows ran ff_hot_low_supply to 500 ns; there the gain at
290 to 300 ns was within 0.0015 dB of the gain at 490 to 500 ns). ff_hot_low_supply at 85 C (the mixer bench's
condition there), ff_hot and the spread's other temperatures were not run long at any level. 0 dBm and
-5 dBm were not run in mismatch samples with the chosen times, and the samples' 200 mVpp runs use the nominal
devices' leg, not each sample's. The 1 us runs and the experiments on the 0 dBm residual were run at tt and
ss_cold with nominal devices only, with the first try's times, and how far the residual moves the P1dB at
ss_cold was not run. The other benches were checked at tt only, with nominal devices, and the sweeps at a few
of their points. The noise estimate of 19.6 dB is from the scratch copy of the noise bench at tt (its .noise
part is the bench's own), not from the bench itself.
