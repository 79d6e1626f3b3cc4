# rhizo-mixer

rhizo-mixer is a 2.4 GHz double-balanced active down-conversion mixer IP for the receiver of a low-power
radio, on SKY130 at 1.8 V. A 2.5 GHz RF tone and a 2.4 GHz LO give a 100 MHz IF, which the IP delivers
single-ended into 1 kohm parallel 2 pF. Its conversion gain is held over -40 to 85 C without trim by the bias:
the gm stage runs on a weighted sum of a rising current from a beta multiplier and a falling one from a
threshold reference, and the IF buffer's gain rises with temperature where the core's falls.

Every block is a hand-written ngspice subcircuit on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. Nothing is drawn yet, so every figure below comes from the schematic.

## Block diagram

```
 rf_p/rf_n --C_in--+-- gm_pair (R_S to vss) --+-- switch_quad --+-- rc_load (R_L || C_L to vdd)
                   |                          |                 |
                gm_bias (replica stack)    lo_bias (LO common   +-- if_buffer --> if_out
                   ^   ^                    mode, C_LO, R_LO)          ^   (pair, mirror, R_XY,
                   |   |                        ^                      |    AC-coupled follower)
   beta_multiplier +---|------------------------+----------------------+
   (rising current)    |
   threshold_reference-+  (falling current; sourcing and sinking outputs)
```

| Cell | Function | Ports |
|---|---|---|
| rhizo_mixer | top level, wiring only | vdd vss rf_p rf_n lo_p lo_n if_out |
| gm_pair | degenerated pseudo-differential NMOS pair | gate_p gate_n drain_p drain_n vss |
| gm_bias | replica stack fed by the weighted current, gate feed, RF coupling | vdd vss ibias lo_cm rf_p rf_n gate_p gate_n |
| switch_quad | four NMOS switches | drain_p drain_n lo_p lo_n if_p if_n vss |
| lo_bias | LO common mode from a quad replica, LO coupling | vdd vss ibias lo_cm lo_in_p lo_in_n lo_p lo_n |
| rc_load | load resistors and capacitors | vdd if_p if_n |
| if_buffer | differential-to-single-ended buffer and follower | vdd vss ibias if_p if_n if_out |
| beta_multiplier | rising current, start-up | vdd vss i_gm i_buffer i_lo |
| threshold_reference | falling current, start-up | vdd vss i_gm i_gm_sink |

The RF and LO are AC-coupled inside the IP, and the IP sets the quad's LO common mode. The gm bias is 12 fingers
of rising current and 2 of falling current (about 61 uA and 10 uA at tt), mirrored 6:1 into the gm pair.

## Results

Every figure below is from one whole run, `signoff run signoff/rhizo_mixer.toml`, on the schematic (no layout
is extracted yet). The gain is the single-ended IF over the differential RF at the gm gates, with a 0 dBm LO
(632 mVpp differential open-circuit) and a -30 dBm RF, and is the worse of a grounded and an AC-coupled
1 kohm parallel 2 pF load.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_high_supply | Status |
|---|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 5.75 dB | 6.13 dB | 4.29 dB | 7.56 dB | met |
| Gain spread, -40 to 85 C | at most 1.2 dB | 0.12 dB | 0.28 dB | 0.90 dB | 0.24 dB | met |
| Gain at 200 mVpp less small-signal gain | within 1 dB | -0.33 dB | -0.58 dB | -0.20 dB | -0.54 dB | met |
| Headroom yield, 40 mismatch samples | at least 38 of 40 | not run (ss_cold only) | 40 of 40 | not run (ss_cold only) | not run (ss_cold only) | met |
| Bias current error 10 us after the supply settles, 1 us and 1 ms ramps | at most 1 % | 0.003 % | 0.0002 % | 0.000 % | 0.0016 % | met |
| Supply current | at most 6.5 mA | 3.52 mA | not run (tt only) | not run (tt only) | not run (tt only) | met |
| Model gain against the transistors | within 0.5 dB | no model yet | no model yet | no model yet | no model yet | pending |
| Phase margin, threshold reference loop | at least 45 deg | 64.0 deg | 57.9 deg | 67.5 deg | 56.6 deg | met |
| Phase margin, gm_bias replica loop | at least 45 deg | 108.6 deg | 106.3 deg | 111.3 deg | 106.3 deg | met |
| Beta multiplier's positive loop gain | at most 0.9 | 0.570 | 0.562 | 0.582 | 0.548 | met |
| Noise figure, DSB, estimate from .noise (stretch) | at most 15 dB | 20.4 dB | not run (tt only) | not run (tt only) | not run (tt only) | missed, stretch |
| Gain spread (stretch) | at most 0.6 dB | 0.12 dB | 0.28 dB | 0.90 dB | 0.24 dB | missed at ff_hot, stretch |

The corners are tt (1.8 V, 27 C), ss_cold (slow devices, high-resistance and high-capacitance passives,
1.62 V, -40 C) and ff_hot (fast devices, low-resistance and low-capacitance passives, 1.98 V, 85 C), from the
locked limits, and ss_cold_high_supply (as ss_cold but at 1.98 V), which the project adds because the
threshold reference once failed to start there. The spread bench sweeps -40, -15, 10, 35, 60 and 85 C inside
each corner's deck. Changing the temperature inside the deck gave the same gain as separate runs of the
`mixer` bench at a fixed `.temp` to every printed digit (6.0053 dB at -40 C and 6.0126 dB at 85 C, tt).

Over the 40 headroom samples at ss_cold the worst gm or quad device keeps 145 to 317 mV above Vdsat, if_out
sits at 0.720 to 0.736 V, and the bias cores keep 231 to 274 mV. The gm current is within 2.1 % of six times the
replica's current at every corner. Six crossings outside these corners were run by hand and are recorded in
`doc/notes/crossings.md`. The thinnest margin there is 3.14 dB of gain at ff, 1.62 V, 85 C.

Rows that are not met stand in `signoff/pending` with their reason, and so does every part of the
specification that is not built yet (the model, the layout of gm_pair, switch_quad and rc_load, the datasheet,
and the planted faults in the model and the layout).

## Running

The project needs the `signoff` command, ngspice and Python 3 with numpy, scipy and pytest. `signoff` runs
every bench at every corner and holds each figure to the specification. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make mixer    # the whole mixer at tt, printing its gain
make test     # the measurement code's tests
```

Both install the Python packages first. `make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## Benches

| Bench | Figures | Runs per sign-off | CPU time |
|---|---|---|---|
| mixer | gain_db, gain_delta_db, supply_ma | 4 corners, two levels into two loads | 37 s |
| spread | spread_db | 4 corners, six temperatures each | 50 s |
| headroom | pass, with margins and if_out DC | 40 samples at ss_cold | 106 s |
| startup | error_pct | 4 corners, two ramps | 38 s |
| loops | phase_margin_deg, positive_gain | 4 corners, three loops | 13 s |
| noise | nf_dsb_db | tt | 10 s |

The CPU times (user and system) are from `signoff sim signoff/rhizo_mixer.toml BENCH`, one bench at a time on
8 cores. The whole sign-off, with the planted fault, took 47 s on 8 cores and 5.0 CPU minutes.

The block benches in `benches/blocks` are run by hand and used by no row: `core` (the core on ideal bias),
`chain` (the gain split into core, buffer and follower), `weighting` (the gain's temperature slope at a fixed
gm bias current and its sensitivity to that current), `if_buffer`, `bias_op` and `bias_temp`. The Makefile
has a target for most of them (`make weighting`, `make chain`, `make if-buffer`, `make bias`), and
`make crossings` runs the whole-circuit benches at the crossings of `sweeps/crossings.toml`.

## Design notes

Each design failure met so far has a short note in `doc/notes`, with its cause and fix:

| Note | Subject |
|---|---|
| switching-loss.md | 3.4 dB of switching loss at a 0 dBm LO, and the lower gm current that eased it |
| gm-bias-weighting.md | why the gm bias runs at about 70 uA, and the 12:2 weighting |
| if-buffer-mirror-conductance.md | the short PMOS mirror shunting X, and R_XY of 4 kohm |
| if-buffer-temperature-slope.md | the buffer gain that rises with temperature |
| bias-threshold-loop.md | the threshold reference's break point and compensation |
| bias-threshold-startup.md | the start-up that relaxed back to zero at ss, -40 C, 1.98 V |
| bias-mult-parameter.md | `mult` scales only the mismatch, `m` multiplies |
| bias-currents.md | the bias currents and their temperature slopes |
| crossings.md | the hand runs outside the locked corners |

The design review of the plan is in `doc/design_review.rst`. The budgets of the plan have moved: the gm pair
runs at about 0.43 mA a side instead of 1.25 mA, and the buffer carries more of the gain. At tt the core
gives +3.07 dB from the gm gates to the IF nodes, the buffer +4.45 dB from the IF nodes to X and the follower
-1.39 dB (`make chain`, schematic). The buffer's gain rises with temperature and takes much of the core's
fall, and the gm bias weighting trims the rest. The blocks and their structure are those of the plan.
