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
  The noise bench's estimate rose from 18.9 to 19.6 dB at tt (the stretch row, already missed). It holds the
  quad and counts the gate feed's noise at 100 MHz, where the lower resistance puts more noise on the gates.
  At the RF, which is what reaches the IF, the gates see the 57 ohm source and the feed adds little.

A longer settle before the window was not taken. The buffer's tail takes 240 ns, which would make the spread
bench about 13 times as long.

## Long runs

The settling bench (`benches/blocks/settling.sp`) runs the spread bench's stimulus at one temperature and load
and prints the gain in windows of 10 ns every 40 ns, the window error (the gain at 10 to 20 ns less the last
window's) and how far each DC level moves between the two. Its -40 C, grounded gains at 10 to 20 ns equal the
spread bench's in every sample.

The worst sample is sample 6 in every case, the one with the largest quad offset. Before the fix the bench ran
on commit ea7da59 (the design of 0094357); after it, on 105604b. "Window" is the gain at 10 to 20 ns, "settled"
the gain in the run's last 10 ns.

| Corner, temperature, load | Design | Run | Window less settled, 10 samples | Sample 6, window and settled |
|---|---|---|---|---|
| ff_hot_low_supply, -40 C, grounded | before | 500 ns | -0.175 to +0.106 dB | 6.474 and 6.649 dB |
| ff_hot_low_supply, -40 C, grounded | after | 500 ns | +0.005 to +0.018 dB | 6.666 and 6.648 dB |
| ff_hot_low_supply, -40 C, AC-coupled | after | 500 ns | +0.002 to +0.021 dB | 6.393 and 6.373 dB |
| ss_cold, -40 C, grounded | after | 300 ns | +0.007 to +0.021 dB | 9.506 and 9.484 dB |
| ss_cold, -40 C, AC-coupled | after | 300 ns | +0.002 to +0.036 dB | 9.078 and 9.042 dB |

So the review's 0.02 dB is met at ff_hot_low_supply on the grounded load and missed in six of the forty
sample runs: sample 6 at ff_hot_low_supply on the AC-coupled load (0.021 dB), sample 6 at ss_cold on the
grounded load (0.021 dB), and samples 1, 3, 6 and 9 at ss_cold on the AC-coupled load (0.024, 0.024, 0.036 and
0.030 dB). What is left grows with the sample's quad offset (sample 6's pair input moves 5.7 mV between the
window and the end) and is the buffer pair's own gain while its input coupling recharges. Only a buffer whose
input holds the running IF level from the start removes it: a DC-coupled buffer, or a bench whose operating
point already holds the running state, for example with the pair's gates set by `.ic` from a short run with the
LO on. Neither is built.

The ss_cold runs stop at 300 ns. At ff_hot_low_supply the gain at 290 to 300 ns was within 0.0015 dB of the
gain at 490 to 500 ns in every sample.

Runs:

    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 -j 3
    signoff sim signoff/rhizo_mixer.toml settling --corner ff_hot_low_supply --samples 10 --at temp=-40 --at coupled=0,1 -j 3
    signoff sim signoff/rhizo_mixer.toml settling --corner ss_cold --samples 10 --at coupled=0,1 --at stop=3e-7 -j 3

## Other benches

Each bench below was copied into a scratch folder (not kept) with its transient run to 200 ns and, where it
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
and neither was the mixer bench's 200 mVpp level in mismatch samples. The other benches were checked at tt only,
with nominal devices, and the sweeps at a few of their points. The noise estimate of 19.6 dB is from the
scratch copy of the noise bench at tt (its .noise part is the bench's own), not from the bench itself.
