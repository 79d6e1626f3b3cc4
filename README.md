# rhizo-mixer

rhizo-mixer is a 2.4 GHz double-balanced active down-conversion mixer IP for the receiver of a low-power
radio, on SKY130 at 1.8 V. A 2.5 GHz RF tone and a 2.4 GHz LO give a 100 MHz IF, which the IP delivers
single-ended into 1 kohm parallel 2 pF. Its conversion gain is held over -40 to 85 C without trim by the bias:
the gm stage runs on a weighted sum of a rising current from a beta multiplier and a falling one from a
threshold reference, and the IF buffer's gain rises with temperature where the core's falls.

Every block is a hand-written ngspice subcircuit on the kit's nfet_01v8, pfet_01v8, res_high_po,
res_generic_po (the IF buffer's gain resistor) and cap_mim_m3_1. The gm pair, the bleed, the switching quad and
the RC load are drawn by `layout/core.py` and placed with the wires between them in one cell, `mixer_core`, which every whole-circuit bench simulates from its extraction.
The bias blocks and the IF buffer are simulated from their schematics, with estimated wire loads on the gm
gates.

## Block diagram

```
                               vdd
                                |
                     bleed (PMOS on R_B, a quarter of each side)
                                |
 rf_p/rf_n --C_in--+-- mixer_core: gm_pair (R_S to vss) -- switch_quad -- rc_load (R_L || C_L to vdd)
                   |        ^                                  |                |
                gm_bias (input mirror, replica      lo_bias (LO common      if_buffer --> if_out
                 stack, bleed replica diode)        mode, C_LO, R_LO)       (pair, mirror, R_XY,
                   ^   ^                                 ^                   AC-coupled follower)
   beta_multiplier +---|---------------------------------+----------------------^
   (rising current)    |
   threshold_reference-+  (falling current)
```

| Cell | Function | Ports |
|---|---|---|
| rhizo_mixer | top level, wiring only | vdd vss rf_p rf_n lo_p lo_n if_out |
| mixer_core | gm_pair, bleed, switch_quad and rc_load, drawn and extracted as one cell | gate_p gate_n lo_p lo_n if_p if_n bleed_gate vdd vss |
| gm_pair | degenerated pseudo-differential NMOS pair | gate_p gate_n drain_p drain_n vss |
| bleed | PMOS current sources into the quad's source nodes | bleed_gate drain_p drain_n vdd |
| switch_quad | four NMOS switches | drain_p drain_n lo_p lo_n if_p if_n vss |
| rc_load | load resistors and capacitors | vdd if_p if_n |
| gm_bias | input mirror, replica stack, bleed replica diode, gate feed, RF coupling | vdd vss ibias lo_cm rf_p rf_n gate_p gate_n bleed_gate |
| lo_bias | LO common mode from a quad replica, LO coupling | vdd vss ibias lo_cm lo_in_p lo_in_n lo_p lo_n |
| if_buffer | differential-to-single-ended buffer and follower | vdd vss ibias if_p if_n if_out |
| beta_multiplier | rising current, start-up | vdd vss i_gm i_buffer i_lo |
| threshold_reference | falling current, start-up | vdd vss i_gm |

The RF and LO are AC-coupled inside the IP, and the IP sets the quad's LO common mode. The gm bias is 13
fingers of rising current and 1 of falling current (66.2 uA and 4.8 uA at tt). gm_bias splits it 9:3 into
the quad's and the bleed's shares of a replica at a quarter of a gm side, so each side of the gm pair carries
about 0.85 mA, of which the bleed takes a quarter and the quad the rest. The weighting and the currents'
temperature slopes are derived in the datasheet, `doc/datasheet.md`, which also carries every row at every
corner, the model's figures and the curves of gain against temperature, supply, LO level, IF frequency and RF
level.

## Results

Every figure in this table is from one whole CI run, `.ci/run` on a clean clone of commit 7a4b71a with an
empty HOME and a PATH whose `python3` is the system's, which ran `signoff run signoff/rhizo_mixer.toml` and
`signoff run signoff/mixer_core.toml`. In every whole-circuit row the core (gm pair, bleed, quad and RC load
with their wires) is the extracted layout of `mixer_core`, and the bias blocks, gm_bias, lo_bias and the IF
buffer are their schematics with estimated wire loads on the gm gates. signoff prints such rows as "on the
schematic", because not every cell is drawn. The loop rows simulate the bias blocks alone from their
schematics, and the model row compares the model (block simulations at the corner, with the extracted core)
with the mixer deck run beside it. The gain is the single-ended IF over the differential RF at the gm gates,
with a 0 dBm LO (632 mVpp differential open-circuit) and a -30 dBm RF, and is the worse of a grounded and an
AC-coupled 1 kohm parallel 2 pF load. The spread is the worse of the two loads too. A mismatch entry gives the
least and greatest of its 10 samples.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low_supply | ss_cold_high_supply | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 8.42 dB | 8.62 dB | 7.45 dB | 6.41 dB | 9.57 dB | met |
| Conversion gain, 10 mismatch samples | at least 3 dB | 8.24 to 8.59 dB | 8.40 to 8.81 dB | 7.29 to 7.61 dB | 6.24 to 6.58 dB | not run (locked corners only) | met |
| Gain spread, -40 to 85 C | at most 1.2 dB | 0.16 dB | 0.22 dB | 0.51 dB | 0.53 dB | 0.23 dB | met |
| Gain spread, 10 mismatch samples | at most 1.2 dB | 0.12 to 0.21 dB | 0.18 to 0.27 dB | 0.44 to 0.56 dB | 0.44 to 0.58 dB | not run (locked corners only) | met |
| Gain at 200 mVpp less small-signal gain | within 1 dB | -0.29 dB | -0.49 dB | -0.20 dB | -0.22 dB | -0.44 dB | met |
| Headroom yield, 40 mismatch samples | at least 38 of 40 | not run (ss_cold only) | 40 of 40 | not run | not run | not run | met |
| Bias current error 10 us after the supply settles, 1 us and 1 ms ramps | at most 1 % | 0.0004 % | 0.0006 % | 0.0000 % | 0.0000 % | 0.0002 % | met |
| Supply current, grounded load | at most 6.5 mA | 5.80 mA | not run (tt only) | not run | not run | not run | met |
| Model gain against the transistors | within 0.5 dB | 0.097 dB | 0.081 dB | 0.093 dB | 0.091 dB | 0.106 dB | met |
| Phase margin, threshold reference loop | at least 45 deg | 65.3 deg | 59.8 deg | 68.4 deg | 69.2 deg | 58.5 deg | met |
| Phase margin, gm_bias replica loop | at least 45 deg | 125.7 deg | 128.4 deg | 122.0 deg | 121.3 deg | 128.9 deg | met |
| Beta multiplier's positive loop gain | at most 0.9 | 0.355 | 0.340 | 0.376 | 0.377 | 0.338 | met |
| Noise figure, DSB, estimate from .noise (stretch) | at most 15 dB | 14.94 dB | not run (tt only) | not run | not run | not run | met, stretch |
| Noise figure at 27 C, DSB, estimate from .noise (project's stretch row) | at most 15 dB | 14.94 dB | 15.47 dB | 14.47 dB | 14.66 dB | not run (locked corners only) | missed at ss_cold, stretch |
| Gain spread (stretch) | at most 0.6 dB | 0.16 dB | 0.22 dB | 0.51 dB | 0.53 dB | 0.23 dB | met, stretch |
| Gain with a -6 dBm LO (project's row) | at least 3 dB | 5.47 dB | 6.62 dB | 3.48 dB | 2.40 dB | not run (locked corners only) | missed at ff_hot_low_supply, pending |
| Core alone on the circuit's bias, extracted (`mixer_core.toml`) | at least 2 dB | 5.59 dB | 5.33 dB | 5.76 dB | 5.53 dB | not a corner there | met |

The verdicts of that run are SIGNOFF PASS for `signoff/mixer_core.toml` (DRC in the KLayout deck and Magic's
full rules, LVS, extraction, the core's gain row, and the layout fault caught) and SIGNOFF OPEN for
`signoff/rhizo_mixer.toml`. Every specification row is met and both planted faults are caught (the open
start-up branch by the start-up row at 100 %, and the swapped weighting by the gain spread, 1.48 to 1.89 dB at
the five corners). The one open item is the project's weak-LO row, which misses at ff_hot_low_supply with
2.40 dB against 3 dB. It carries the records of its three attempts (`out_of_reach`, in `doc/notes/weak-lo/`)
and is the only row in `signoff/pending`. The stretch noise row at the locked corners is printed as missed at
ss_cold (15.47 dB) and gates nothing. Beside each estimate the noise bench prints an upper bound under the same
assumptions, 16.1 dB at tt and 15.6 to 16.7 dB at the four locked corners.

The start-up error is the largest difference between a bias current at 10 us after the ramp and its
operating-point value, at most 0.0006 %. The supply current with the AC-coupled load, the IP's own, is 4.88 mA
at tt (`supply_ip_ma`), against 5.80 mA with the grounded load's DC. The supply row is judged at tt alone; at
ff_hot the grounded-load current is 8.04 mA.

The corners are tt (1.8 V, 27 C), ss_cold (slow devices, high-resistance and high-capacitance passives,
1.62 V, -40 C), ff_hot (fast devices, low-resistance and low-capacitance passives, 1.98 V, 85 C) and
ff_hot_low_supply (as ff_hot but at 1.62 V), from the locked limits, and ss_cold_high_supply (as ss_cold but at
1.98 V), which the project adds because the threshold reference once failed to start there. The spread bench
sweeps -40, -15, 10, 35, 60 and 85 C inside each corner's deck on both loads. The project's noise row runs the
noise bench at the four locked corners' process, supply and passives, at 27 C.

The gm current is within 0.2 % of four times the replica's current at every corner (`id_ratio` of the mixer
bench), and the 200 mVpp peak signal current is at most 0.76 of the quad's current (`signal_ratio`, 0.755 at
ss_cold). The IF buffer's tightest device keeps 66 mV above Vdsat at ss_cold.

### Since the run on 32a2a9b

- The core was made quieter (`doc/notes/quieter-core.md`). The gm pair carries 0.85 mA a side at tt in twice
  the width on half R_S, so its Gm is about 7.6 mS. A PMOS source on 2.45 kohm at each quad source node takes a
  quarter of that current, from a replica diode in gm_bias fed by the same weighted gm current, so the quad
  keeps 0.64 mA a side. The mixer bench prints `signal_ratio`, the 200 mVpp peak signal current over the
  quad's current, which is 0.755 at ss_cold against the 0.8 that the large-signal row needs. R_L is halved
  and C_L doubled, and the quad is 80 um, which switches a weak LO better than 60 um.
- The IF buffer runs on a common tail with a degenerated mirror and a sink whose gate is coupled from the
  mirror and the pair (`doc/notes/if-buffer-noise-range.md`). Its share of the circuit's own noise is
  20.5 % at tt, and the 200 mVpp delta is -0.49 dB or better at every corner.
- The noise estimate is 14.94 dB at tt, inside the specification's 15 dB stretch figure, and 14.47 to 15.47 dB at the
  four locked corners at 27 C, where ss_cold misses 15 dB. The 14 dB aim is missed at every corner.
- The project's row `weak_lo_gain` (3 dB with a -6 dBm LO at every locked corner) misses at
  ff_hot_low_supply with 2.40 dB after three recorded attempts, and stands in `signoff/pending`. No LO
  amplifier was built, because the supply row leaves no room for its tail.
- The supply current at tt is 5.80 mA against 4.04 mA, of 6.5 mA. `benches/blocks/supply.sp` sums it block
  by block.
- The ff slope break near -5 C (R41) is the kit's mobility model of the L 0.15 um NMOS, not a region change
  (`doc/notes/ff-cold-slope-break.md`).

The whole CI run took 18 minutes 35 seconds on 8 cores and 117 CPU minutes (6917 s user and 76 s system, measured
with `/usr/bin/time` around `.ci/run`). signoff's rows took 905 s of the wall time and the planted faults
155 s. The run on 32a2a9b took 75 CPU minutes, and the rise was not looked into. On a machine with 2 cores the same run would take about an hour, inside CI's
120 minutes.

The model (`python3 -m rhizo.model`, the `model` bench) simulates each block alone at the corner and forms the
gain as the product of the switching factor, the gm pair's Gm, the IF node impedance and the buffer's and
follower's gains, on both loads. It runs the mixer bench's deck in the same folder and prints the difference.
Its block runs are plain decks in `benches/model`, which it runs on the corner's models and cells with the bias
points of each run in a small data file.

![mixer_core layout](doc/plots/mixer_core.png)

The drawn core (`doc/plots/mixer_core.png`, made by `layout/plot.py`) is 87.1 by 89.7 um, with the bleed pair
between the gm row and the quad. Its quad sources carry 50.6 fF of extracted wire each, and the extracted core
gives 0.18 dB less gain at tt than its schematic (`doc/notes/core-layout.md`).

## Bias matching

The bias currents that set the gain are matched like a signal path. Over 40 mismatch samples of the
`bias_match` block bench (`make bias-match`, which runs `signoff sim signoff/rhizo_mixer.toml bias_match
--corner tt,ss_cold --samples 40` on the extracted core), each current has the sigma below, relative to its mean.
The post step finds the gm fingers by the nets on their gates and prints `running` in every sample, and every
sample ran. The budget by term is in `doc/notes/bias-matching.md`.

| Current | Mean at tt | Sigma at tt | Mean at ss_cold | Sigma at ss_cold |
|---|---|---|---|---|
| rising (gm share) | 66.2 uA | 0.73 % | 46.4 uA | 0.93 % |
| falling (gm share) | 4.90 uA | 7.2 % | 4.90 uA | 8.2 % |
| sum into gm_bias | 71.1 uA | 0.89 % | 51.3 uA | 1.21 % |
| gm_bias replica | 211 uA | 0.89 % | 148 uA | 1.21 % |
| gm pair, gate_p side | 849 uA | 1.15 % | 595 uA | 1.52 % |
| gm pair, gate_n side | 847 uA | 1.22 % | 594 uA | 1.61 % |
| bleed, gate_p side | 207 uA | 1.03 % | 143 uA | 1.43 % |
| bleed, gate_n side | 207 uA | 1.09 % | 142 uA | 1.50 % |
| IF buffer bias | 25.5 uA | 0.85 % | 17.9 uA | 1.08 % |
| LO bias | 50.6 uA | 0.77 % | 35.5 uA | 0.97 % |

These sigmas are from `make bias-match` on commit 5bd78b4. With the gm pair twice as large, one side spreads
less than before (1.74 % at tt), and each side's bleed, which the post step finds by the quad source node it
shares with that side's gm drain, stays under 2 %, as a gm side does.

## Running

The project needs the sign-off command `signoff`, which is installed on the machine image (on PATH, under
/opt/signoff) and is not part of this repository, together with ngspice, Magic, Netgen and Python 3.11 or
newer with its `venv` module (Debian's python3-venv). `signoff` runs every bench at every corner and holds
each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. Its lock check compares the copied limits in `signoff/` with
the locked ones, which it finds in `../shared/lock` beside the clone. Without that folder the check reads N/A
and compares nothing.

The Python packages (numpy, scipy, pytest, matplotlib for the datasheet plots, and the klayout module, pinned
in `requirements.txt`) are installed by `make deps` into a virtual environment in `build/venv`, made from the
first `python3` on PATH. A system Python that is externally managed is never asked to install anything. Every
make target puts `build/venv/bin` first on PATH, so the benches' post steps and the model, which run as
`python3 -m rhizo...`, use it. To call `signoff` by hand, do the same first:

```
make test       # the measurement code's tests, after making build/venv
make layout     # draw mixer_core into build/gds
make mixer      # the whole mixer at tt, printing its gain
make datasheet  # the datasheet's curves and model sweep, then its plots (about 25 minutes on 8 cores)

export PATH=$PWD/build/venv/bin:$PATH
signoff sim signoff/rhizo_mixer.toml spread --corner ss_cold --samples 0
```

`make signoff` draws the core and runs the whole sign-off of the mixer. CI (`.ci/run`) installs python3-venv
where the first `python3` lacks it, runs the tests, draws the core, and runs `signoff run` on both
configurations with the environment first on PATH: `signoff/rhizo_mixer.toml` (every row of the
specification, kind models) and `signoff/mixer_core.toml` (DRC, LVS and extraction of the drawn core, with the
core's own gain row, kind analog).

## Benches

| Bench | Figures | Runs per sign-off |
|---|---|---|
| mixer | gain_db, gain_delta_db, supply_ma, supply_ip_ma, signal_ratio (the 200 mVpp peak signal current over the quad's) | 5 corners, two levels into two loads, and 10 samples at the four locked corners |
| spread | spread_db (the worse load), spread_grounded_db, spread_ac_db | 5 corners, six temperatures on two loads, and 10 samples at the four locked corners |
| headroom | pass, with margins and if_out DC | 40 samples at ss_cold |
| startup | error_pct over every bias current | 5 corners, two ramps |
| loops | phase_margin_deg, positive_gain | 5 corners, three loops |
| noise | nf_dsb_db (an estimate from .noise over held LO phases), nf_dsb_bound_db (its bound), with the split by block | tt, and the four locked corners at 27 C for the project's stretch row |
| model | gain_error_db (the model against the mixer deck run in the same folder), with every stage's figure, the gain against temperature with and without the falling share, the input P1dB and a noise estimate | 5 corners |
| lo_level | gain at each LO level on both loads; the project's weak-LO row runs -6 dBm alone (`lo_steps = 1`) | the four locked corners |
| core_alone (mixer_core.toml) | gain_db of the extracted core on ideal sources at the circuit's own bias currents | 4 locked corners |

The mixer, spread and noise benches and the datasheet's `lo_level`, `if_frequency` and `compression` benches,
all in `benches/`, take their RF and LO sources and their IF load from `benches/stimulus.inc`, and so do the
`chain` and `settling` block benches. The same file presets the IF buffer's input, follower and sink-gate
couplings with four bench switches on the buffer's inner nets, which hold them at their bias until 3 ns and open
at 3.5 ns, and starts the RF at 4 ns. On the rebuilt buffer a 500 ns settling run put the 10 to 20 ns window
within 0.005 dB of the settled gain at ss_cold and ff_hot_low_supply on the AC-coupled load, without samples.
On the earlier buffer, long runs did the same within 0.020 dB in every mismatch sample, and at 0 dBm and above
the window read 0.05 to 0.2 dB low, because a large RF moves the IF path's DC (`doc/notes/mismatch-settling.md`). A test finds
every net of the preset in the buffer's netlist, since a switch on a missing net would do nothing and the run
would still pass.

supply_ma is the supply current with the grounded load, which draws about 0.9 mA of DC through the follower,
and supply_ip_ma is the IP's own current with the AC-coupled load. The headroom bench finds the gm and quad
devices in the run's netlist by the nets on their gates, so it reads the extracted fingers and leaves the
shorted dummies out.

The block benches in `benches/blocks` are run by hand and used by no row: `core` (the core on ideal bias),
`chain` (the gain split into core, buffer and follower), `weighting` (the gain's temperature slope at a fixed
gm bias current and its sensitivity to that current, on both loads), `bias_match` (every bias current, for
mismatch runs), `settling` (the gain and the DC levels over a long run), `supply` (each block's supply
current), `temperature_grid` (the operating point and buffer gain on a one-degree grid), `if_buffer`, `bias_op`
and `bias_temp`. The Makefile has a target for most of them (`make weighting`, `make chain`, `make if-buffer`,
`make bias`, `make bias-match`), and `make crossings` runs the benches at the crossings of
`sweeps/crossings.toml`. `make -j4 datasheet` runs the datasheet's benches of `sweeps/datasheet.toml` side by side (gain against
LO level, IF frequency and RF level on the whole circuit, and the model and the spread bench at three processes
and three supplies) and draws its plots with `doc/plots/datasheet_plots.py`.

## Logic

The mixer has no logic. Its bias and its temperature compensation are continuous-time circuits with no
register, trim, calibration or control state, so the specification's checks for logic (a self-checking bench
around the model, the reset test in Icarus, and the kit's OpenROAD flow with its slack at the slow and fast
corners) have nothing to run on, and no fault is planted in logic.

## Design notes

Each design failure met so far has a short note in `doc/notes`, with its cause and fix:

| Note | Subject |
|---|---|
| switching-loss.md | switching loss at a 0 dBm LO, and the lower gm current that eased it |
| gm-bias-weighting.md | why the gm bias runs at about 71 uA, and the 13:1 weighting |
| bias-matching.md | the bias currents' mismatch, term by term, and the sizes that brought it to 1.4 % |
| gain-margin.md | where the weakest corner lost its gain, the quad at L 0.25 um, the capacitance budget at the quad sources, and the bend at ff_hot |
| core-layout.md | the drawn core, its extracted capacitances, and what LVS needed |
| if-buffer-mirror-conductance.md | the short PMOS mirror shunting X, and R_XY of 4 kohm |
| if-buffer-temperature-slope.md | the buffer gain that rises with temperature |
| bias-threshold-loop.md | the threshold reference's break point and compensation |
| bias-threshold-startup.md | the start-up that relaxed back to zero at ss, -40 C, 1.98 V |
| bias-mult-parameter.md | `mult` scales only the mismatch, `m` multiplies |
| bias-currents.md | the bias currents and their temperature slopes |
| crossings.md | the runs at the crossings outside the locked corners |
| model-if-impedance.md | the model's first IF impedance, taken with the quad held, and why it is now taken with the LO running |
| noise-estimate.md | the noise estimate held in one quad state, and the one averaged over held LO phases with the gm stage taken at the RF |
| mismatch-settling.md | mismatch samples read before they settled, and the DFT, gate feed and coupling preset that settle them |
| quieter-core.md | the bleed's share, the quad's width, the supply sum, and why no LO amplifier was built |
| if-buffer-noise-range.md | the IF buffer rebuilt on a common tail for noise and range, and the variants that failed |
| ff-cold-slope-break.md | the ff slope break near -5 C, the kit's mobility model of the L 0.15 um NMOS |
| weak-lo/ | the weak-LO row's three recorded attempts |

The design reviews are in `doc/design_review.rst`, with the test or run that covers each case. The plan's
budgets have moved: the gm pair runs at about 0.85 mA a side with a quarter of it bled, the quad is 80 um at
L 0.25 um, R_L is 535 ohm, and the buffer carries more of the gain. The `chain` bench, which splits the gain
into core, buffer and follower, was not run on this circuit. The blocks and their structure are those of the
plan, with the bleed added to the core.
