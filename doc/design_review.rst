Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan followed. Each
case below was worked through by hand from the requirements and the plan. The table keeps the failing
case, how serious it was, what the design does about it, and the bench or run that now covers it. Rows
R1 to R8 come from the first review and C1 and C2 from the second. Rows R9 to R22 come from the review of the
first transistor circuit and the revised plan, which measured the circuit with benches of its own. Rows R23
to R42 come from the review of the built circuit and of the plan that goes beyond the specification: a
quieter core with an LO amplifier (step 1), a power-down mode with the ports characterised (step 2), the
whole IP drawn (step 3) and the quadrature pair (step 4). Rows R43 to R49 come from the review of the
sounder noise estimate and the settled windows, with runs of its own, and R50 to R52 from the review of the
revised plan. Where a row's fix belongs to one of those steps and is not built yet, the fourth column says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An NMOS follower with its body at vss needs about 0.86 V of Vgs at ss, -40 C, 1.62 V, which puts
       if_out near 0.55 V, below its 0.6 V floor. A follower wide enough to fix it loads X with a pole
       near 88 MHz.
     - serious
     - The follower sits in an isolated p-well with its body at its source, and its gate comes from a
       replica pulled up through a resistor to within about 0.1 V of vdd.
     - ``headroom`` at ss_cold over 40 mismatch samples, which prints if_out DC beside ``pass``.
   * - R2
     - A threshold reference that stacks a PMOS diode, M1's Vgs and a follower needs about 1.72 V at
       ss, -40 C, so at 1.62 V the falling current follows the supply.
     - serious
     - The loop holds a single Vgs in any stack. M1's drain drives a common-source NMOS whose current a
       PMOS mirror returns to R. The beta multiplier's PMOS diode is on its resistor branch.
     - ``startup`` and ``loops`` at every corner, and the bias-core margin that ``headroom`` prints.
   * - R3
     - The plan assumed the rising current alone flattens the gain. The residual terms all lower the gain
       when hot and need a negative falling share, which a sourcing output cannot give.
     - serious
     - The gm pair, its replica and the beta multiplier's NMOS use L of 0.35 um. The threshold reference
       has a sinking output as well as a sourcing one. The weighting comes from the gain's slope at a
       fixed bias current and its sensitivity to that current at tt, ss_cold and ff_hot.
     - ``spread`` at every corner, and the ``weighting`` block bench.
   * - R4
     - The buffer pair at a 0.9 V input common mode with series degeneration leaves its tail at 0.04 V on
       each IF trough at the cold end.
     - serious
     - A single degeneration resistor joins the two sources, with a tail sink on each side. The input
       common mode of about 1.0 V comes from a replica of the pair and tail.
     - ``large_signal_gain`` at every corner. ``mixer`` prints the buffer's worst saturation margin.
   * - R5
     - I_D*R_L grows at hot and with low-resistance passives, leaving the quad almost no Vds at an IF
       trough at 85 C, 1.62 V.
     - moderate
     - I_D*R_L is 0.46 V at 27 C (R_L of 1.07 kohm) and 0.51 V at ff, 1.62 V, 85 C, and the LO common mode
       tracks the quad's Vgs from a replica.
     - The locked corner ff_hot_low_supply (``conversion_gain`` and ``large_signal_gain``), and the hand runs
       at the crossings recorded in ``doc/notes/crossings.md``.
   * - R6
     - The buffer budget hid the pole at X and the coupling divider, which cost 1 to 1.6 dB at 100 MHz.
     - moderate
     - The budget carries the X pole and the follower coupling as lines of their own. The first buffer
       needed 4 kohm of R_XY, because the short PMOS mirror's output resistance shunts X.
     - ``conversion_gain`` at every corner, and the buffer block bench.
   * - R7
     - A diode-connected gm_bias replica runs at a higher Vds than the pair and sets I_D 9 to 15 % low.
     - moderate
     - gm_bias is a replica stack, a gm device under a quad device whose gate sits at the LO common mode,
       with the diode connection taken from the top.
     - ``mixer`` prints I_D against the replica current times the width ratio (``id_ratio``).
   * - R8
     - A model that takes the buffer's gain at low frequency reads about 0.6 dB high at 100 MHz.
     - moderate
     - The model takes the buffer's and the follower's gains from an AC run of the buffer alone at 100 MHz
       on each load, so the pole at X is in them. Building it showed a second error of the same kind: the
       IF node impedance with the quad held reads 0.35 dB high, so the model measures it with the LO running
       and the buffer on the ports (``doc/notes/model-if-impedance.md``).
     - ``model_agreement`` at every corner.
   * - C1
     - The start-up row compares each current 10 us after the ramp with its value at the end of the same
       transient. A block that never starts shows 0 % error, and every other bench starts from an
       operating point that can find the running state on its own.
     - serious
     - The settled value comes from a separate operating point, set by ``.nodeset`` to the running state.
       A reference below half its design value counts as 100 % error. The headroom bench also starts
       each mismatch sample from a supply ramp.
     - ``startup`` at every corner and both ramps, and the planted fault that leaves the threshold
       reference's start-up branch open, which the row catches at 100 %.
   * - C2
     - With an AC-coupled 1 kohm load the follower must sink the whole peak load current, about 0.32 mA
       at -10 dBm and 100 MHz, but the planned 0.25 mA sink gives about 0.19 mA at ss, -40 C, so the
       output clips in every trough.
     - serious
     - The follower's sink is 32 times the buffer's bias current, about 0.52 mA at ss_cold, which carries
       the peak load current there on its own.
     - ``mixer`` runs both levels into a grounded and an AC-coupled load, and ``large_signal_gain`` takes
       the worse of the two. With the sink cut to 10 times the bias (about 0.16 mA at ss_cold) the
       AC-coupled load compressed by 1.42 dB at ss_cold while the grounded one passed at 0.51 dB.
   * - R9
     - The beta multiplier's pair was 0.7 um2 a device at about 60 mV across its resistor, so every bias
       current had a sigma of 11 to 16 % over mismatch. With the rows' fixed seeds the gain fell to 2.24 dB in
       one sample at ff, 1.62 V, 85 C.
     - serious
     - The pair is 1:32 at w=16 l=2.5 with 150 mV across the resistor, and the PMOS mirror and output fingers
       are w=32 l=4. The gm pair's current now has a sigma of 1.39 % at tt and 1.80 % at ss_cold
       (``doc/notes/bias-matching.md``).
     - ``conversion_gain_mismatch`` and ``gain_spread_mismatch`` over 10 samples at the four locked corners,
       and the ``bias_match`` block bench with 40 samples, which prints each bias current.
   * - R10
     - At ff, 1.62 V, 85 C the gain stood at 3.14 dB and fell by about 9 mdB per fF at the quad sources, so 16
       fF more than the wire estimate would use the margin.
     - serious
     - The quad is at L 0.25 um, whose output conductance no longer loads the IF nodes through each LO
       crossing, and R_L is 1.07 kohm. The gain there is 5.67 dB on the schematic with estimates. The budget is
       7.6 mdB per fF, and 4 dB holds up to about 250 fF a side (``doc/notes/gain-margin.md``). The drawn core
       has 29 fF of wire on each quad source.
     - ``conversion_gain`` and ``conversion_gain_mismatch`` at ff_hot_low_supply on the extracted core.
   * - R11
     - Nine resistors used widths that the kit does not offer and ten MIM capacitors exceeded its 30 by 30 um
       unit, so they could not be drawn as written.
     - serious
     - Every res_high_po is at a kit width and every cap_mim_m3_1 is an array of units of 30 by 30 um or less,
       in every cell. Lengths follow the kit model's single contact head. The weighting was checked again after
       the change.
     - The gain and spread rows after the change, and LVS of ``mixer_core`` for the drawn passives.
   * - R12
     - The spread row read the grounded load while the gain rows took the worse load.
     - moderate
     - The spread bench runs both loads and takes the worse, as the gain does.
     - ``gain_spread``, with ``spread_grounded_db`` and ``spread_ac_db`` printed beside it.
   * - R13
     - The threshold reference's sinking output drove a net that went nowhere.
     - moderate
     - The sinking output is removed, because the falling share is positive (13 rising and 1 falling finger).
     - The ``bias_match`` and ``bias_op`` block benches, which load every output the IP has.
   * - R14
     - The start-up bench sampled the rising, falling, weighted and buffer currents but not the LO bias.
     - moderate
     - The bench samples every bias current, the LO bias and the gm_bias replica included.
     - ``startup`` at every corner and both ramps.
   * - R15
     - At ff_hot the gain dipped at -20 C and peaked at -2.5 C before it fell.
     - moderate
     - The cause was the buffer pair's body effect: in the kit model its gmbs drops by a quarter within about 2
       K near Vbs = -0.29 V at ff. The pair now sits in isolated p-wells with each body at its source, and the
       gain on a 2.5 C grid falls monotonically (``doc/notes/gain-margin.md``).
     - ``gain_spread`` at ff_hot. The fine grid was run once, outside CI.
   * - R16
     - The headroom bench found the gm and quad devices by instance name, which extraction renumbers.
     - moderate
     - The post step reads the run's netlist and takes the core's devices by the nets on their gates (gate_p
       and gate_n for the pair, lo_p and lo_n for the quad), so shorted dummies drop out.
     - ``headroom_yield`` on the extracted core, and ``tests/test_netlist.py`` on a listing cut from an
       extracted run.
   * - R17
     - The IF pole near 200 MHz cost about 1 dB at 100 MHz, and the gain fell below 3 dB at a -6 dBm LO.
     - moderate
     - The gain margin was won at the quad and R_L, and the core's loss at the weakest corner was found to come
       from the quad's output conductance rather than the pole. The IF node's pole now sits at 249 MHz at tt
       (the model's ``if_pole_mhz``). At a -6 dBm LO the gain is 5.59 dB at tt but 2.13 dB at
       ff_hot_low_supply, so the datasheet states that the gain rows hold at a 0 dBm LO, and that the LO must
       stay above about -4.9 dBm at that corner for 3 dB.
     - The curves of gain against IF frequency and LO level in ``doc/datasheet.md`` (``make datasheet``).
   * - R18
     - The plan's 2 % budget counted only the beta multiplier's pair. The loop doubles its PMOS mirror's error,
       and the output mirrors and the gm_bias replica add their own.
     - serious
     - Every term has its own area, and the replica is half a gm side behind a 1:3 mirror. The terms add to
       1.41 % against 1.39 % measured (``doc/notes/bias-matching.md``).
     - ``conversion_gain_mismatch``, ``gain_spread_mismatch`` and the ``bias_match`` block bench.
   * - R19
     - The drain_p and drain_n wires between the pair and the quad lay in neither drawn cell, so no extracted
       row would have seen them.
     - serious
     - The pair, the quad and the load are placed and wired in one drawn cell, ``mixer_core``, which is
       extracted as a whole and simulated in every whole-circuit bench.
     - ``signoff/mixer_core.toml`` (DRC, LVS, extraction and the core's own gain row) and every row of
       ``signoff/rhizo_mixer.toml`` on the extracted core.
   * - R20
     - The CPU estimate left out the mismatch samples, which cost about 22 CPU minutes on the schematic alone.
     - moderate
     - The time of the whole CI run is measured on the extracted core and given in the README.
     - CI, whose time the README records.
   * - R21
     - The model formed one product of stage gains while the gain rows take the worse of two loads.
     - moderate
     - The model forms the product for the grounded and the AC-coupled load and takes the worse one, as the
       mixer bench does.
     - ``model_agreement``, and the worse-load tests of ``tests/test_model.py`` with unequal gains in both
       orders.
   * - R22
     - One quad finger of twelve on the wrong LO phase costs only about 0.35 dB, which no gain row would catch.
     - moderate
     - The layout fault wires one quad unit (the two fingers that share a gate contact) to the other LO phase,
       and names LVS of ``mixer_core``.
     - The ``quad_lo_phase`` fault in ``signoff/mixer_core.toml``.
   * - R23
     - The 200 mVpp row puts a floor under the quad's current. The peak signal current a side is Gm times
       50 mV, and with Gm at 7 mS and the quad at 0.4 mA the ratio reaches 1.15 at -40 C with
       high-resistance passives, so each quad side cuts off on every RF trough. A lower R_S makes it worse.
     - serious
     - The bleed takes a quarter of each gm side and the quad keeps 0.64 mA a side at tt. The mixer bench
       prints ``signal_ratio``, Gm times 50 mV over the quad's current a side, with Gm from gm_bias's
       replica. It is 0.75 at ss_cold on the extracted core, after the gm pair and its replica were written as
       the drawn 6.25 um fingers (as one wide device the replica read 7 % high against them, and the
       extracted core gave 0.80). Half of each side bled gave 1.08 (``doc/notes/quieter-core.md``).
     - ``large_signal_gain`` at every corner; the mixer bench's ``signal_ratio``.
   * - R24
     - A mirrored PMOS bleed at the stack's allowed Vsg sits in moderate inversion, and 0.6 mA of it adds a
       third to a half of the gm stage's noise. A long L only adds area and capacitance at the quad sources.
     - serious
     - Each bleed is four 6 um PMOS fingers at L 0.15 on 2.45 kohm (0.5 V at 0.2 mA), its body at its
       source in its own n-well, its gate from a diode-connected replica at a quarter of one side, and a
       quarter-scale copy feeds gm_bias's replica at its mid node. The noise bench counts the bleed as a block
       of its own at the RF: 1.4 % of the circuit's own noise at tt. More than 0.5 V across R_B, or the body
       at vdd, left the replica's NMOS sink in triode at ss, -40 C.
     - The noise bench's ``noise_share_bleed``; ``id_ratio``; ``bias_match`` prints each side's bleed.
   * - R25
     - More core gain overdrives the IF buffer, whose pair steers fully near 0.21 V while the core already
       gives 0.18 V.
     - serious
     - R_L was halved with the doubled Gm, so the core's gain stayed near its old figure, and the IF buffer
       was rebuilt on a common tail of 0.68 mA a side at tt with 190 ohm halves of degeneration, a
       degenerated mirror and a sink whose gate is coupled from the mirror and the pair. The 200 mVpp delta
       is -0.49 dB at ss_cold, the worst corner (``doc/notes/if-buffer-noise-range.md``).
     - ``large_signal_gain`` at every corner.
   * - R26
     - Bleeding alone does not reach the 15 dB noise figure. A trial with ideal bleed sources at twice the
       gm current gave 16.4 to 17.1 dB on the held-quad estimate, and 15.8 dB with the LO swing doubled.
     - serious
     - The stretch row stays at 15 dB. The estimate was made sound first (R28). The quieter core doubles
       the gm current, bleeds a quarter of it and rebuilds the buffer. No LO amplifier was built (R50). The
       estimate is 14.94 dB at tt, so the specification's stretch figure is met there, and 14.5 to 15.5 dB at
       the locked corners at 27 C: ss_cold misses 15 dB by 0.5 dB and the 14 dB aim is missed everywhere.
     - The ``noise`` bench at the four locked corners (``noise_figure_corners``, stretch).
   * - R27
     - Extracted finger by finger, the whole IP would have 700 to 1,200 MOS instances against 122 today,
       and a trial with the schematic split into 8 um fingers made one mixer run 14 times slower.
     - serious
     - Open, with the whole IP drawn: parallel fingers merged into one instance a device by a committed
       script, checked once against the unmerged netlist.
     - CI's CPU time, recorded in the README.
   * - R28
     - The noise estimate held the quad in one state. It counted the gm pair's 1/f noise and the gate
       feed's noise at 100 MHz, which the running mixer moves away from the IF or the source shunts at
       2.5 GHz, and missed the quad's own noise while the LO crosses.
     - serious
     - The noise bench and the model average ``.noise`` over the quad held at 17 phases of the running LO,
       and take the gm stage and the gate feed at 2.5 GHz, carried to the IF by the quad's steering
       (``doc/notes/noise-estimate.md``). At tt the estimate was 18.20 dB against 18.87 dB held. Since R45
       it counts the quad's noise folded down from the LO's harmonics and read 17.90 dB, with the gm devices
       and the quad close to 30 % each of the circuit's own noise. On the quieter core it reads 14.94 dB at
       tt, the bleed counted as a block of its own at the RF.
     - ``noise_figure`` at tt and ``noise_figure_corners`` at the four locked corners at 27 C, both
       stretch; ``tests/test_noise.py`` with white noise through square and sine steering and a dead zone
       of known answer.
   * - R29
     - At ff_hot_low_supply the gain falls below 3 dB for an LO weaker than -4.9 dBm, because the gm bias
       runs 1.35 times its tt value there while the LO swing stays 0.29 V peak.
     - serious
     - The project's row ``weak_lo_gain`` (3 dB at a -6 dBm LO at every locked corner) exists and misses
       at ff_hot_low_supply with 2.40 dB. Its three recorded attempts (the bleed's share, the quad's width
       up to 120 um, the buffer's gain at ff) are in the row's ``out_of_reach`` and in
       ``doc/notes/quieter-core.md``, and the row stands in ``signoff/pending``. An LO amplifier does not fit
       the supply row (R50). The LO curve runs at every locked corner.
     - ``weak_lo_gain``; the LO-level curve in ``doc/datasheet.md`` (``make datasheet``).
   * - R30
     - No power-down, so a receiver that duty-cycles cannot use the IP.
     - serious
     - Open, with the power-down mode.
     - The power-down rows, once built.
   * - R31
     - The core's own row loaded the IF nodes with 0.15 pF where the circuit and the model see 0.37 pF, and
       held the gm bias at 72 uA at every corner where the circuit runs 96 uA at ff_hot_low_supply.
     - moderate
     - ``benches/core_alone.sp`` loads each IF node with 0.37 pF, and ``signoff/mixer_core.toml`` gives each
       corner the circuit's own gm and LO bias currents there.
     - ``core_gain`` in ``signoff/mixer_core.toml``.
   * - R32
     - The bias-match bench read the gm device by its instance name and printed nothing for a dead
       sample, so a dead sample dropped out of the sigmas.
     - moderate
     - The post step finds the gm fingers by their gate nets in the run's netlist, so the bench runs on the
       extracted core, and prints ``running`` with every current in every sample.
     - The ``bias_match`` bench (``make bias-match``) and its tests in ``tests/test_post.py``.
   * - R33
     - The ports are not characterised: input impedance, IIP3, IIP2, LO leakage and supply rejection.
     - moderate
     - Open, with the power-down mode and the ports.
     - The port benches, once built.
   * - R34
     - Stale comments and figures: gm*R_S given as 0.6 where the device gives 0.44, lo_bias's and gm_bias's
       resistors by round numbers rather than the kit formula, the IF pole at 220 MHz rather than 250 MHz,
       the follower's sink at ss_cold, the noise bench's temperature written by hand, and the weighting bench
       on the grounded load alone.
     - minor
     - The comments give the figures as built, the noise bench reads its temperature from the simulator, and
       the weighting bench runs both loads.
     - Reading the cells and benches.
   * - R35
     - No tap tied to vss near any device of the drawn core. The LO's displacement current crosses the
       p-well under the gm pair, which capacitance-only extraction does not see.
     - serious
     - Open, with the whole IP drawn: tied vss taps beside every row and a ring around the quad.
     - Reading the layout.
   * - R36
     - Dummies stand on islands of their own, so end fingers see other surroundings: 8 of gm_p's 12 fingers
       sit at a diffusion edge against 6 of gm_n's, and both quad island ends are lo_p devices.
     - serious
     - Open, with the whole IP drawn: continuous diffusion with dummy gates at the same pitch at both ends
       and at every break.
     - Reading the layout.
   * - R37
     - R_S returns to vss through the 0.5 um tap ring, about 19 ohm from the far bar, which lifts the
       sources by an estimated 8.7 mV that the replica does not see.
     - moderate
     - Open, with the whole IP drawn: a wide vss strap from the R_S bars, and the ring kept as a body tie.
     - The extracted core, once the strap is drawn.
   * - R38
     - The LO couples unequally into the quad sources: drain_p sees 4.67 fF to lo_p and 2.97 fF to lo_n.
     - moderate
     - Open, with the whole IP drawn: LO buses equally far from both drain buses, or a shield.
     - The extracted capacitance by net, to be stated in the layout note.
   * - R39
     - R_S and R_L have no dummy units, R_L is one unit a side with centroids 7 um apart, the gate buses
       differ by 1.5 fF, half the cell is empty, and p and n pins sit at opposite ends.
     - minor
     - Open, with the whole IP drawn.
     - Reading the layout.
   * - R40
     - The mismatch samples were not settled in the rows' 10 to 20 ns window. At ff, 1.62 V, 85 C and
       -40 C they settled by about 240 ns, the gain moving by up to 0.13 dB a sample.
     - serious
     - Three fixes (``doc/notes/mismatch-settling.md``). The DFT takes out the line through the window's ends,
       because most of the error was the IF output's drifting DC read as tone. gm_bias's gate feed is
       2.29 kohm (it was 10 kohm), so the gates recover from the LO's start with a time constant of about
       5.3 ns. The whole-circuit benches preset the buffer's input and follower couplings with bench
       switches. With them opening at 5.5 ns and the RF from 0, every sample's window was within 0.006 dB
       of its settled gain; with the opening at 3.5 ns and the RF from 4 ns (R43) it is within 0.020 dB.
     - ``conversion_gain_mismatch`` and ``gain_spread_mismatch``; the long runs of the ``settling`` block
       bench at ff_hot_low_supply (-40 C, 500 ns) and ss_cold (300 ns) over the ten samples on both loads,
       run once and recorded in the note.
   * - R41
     - At the ff corners the IF output's DC slope against temperature breaks near -15 C, and the gain's
       slope changes at the same place.
     - moderate
     - Found once on a one-degree grid (``benches/blocks/temperature_grid.sp``): no device changes region.
       The kit's ff model of the L 0.15 um NMOS joins its two mobility formulas near -5 C, where gm's
       temperature slope steps, and the buffer's pair, replica and follower sit at that length. The step is
       recorded in ``doc/notes/ff-cold-slope-break.md`` with a proposed move to L 0.16 um, which was not made
       because no device changes region and it would raise the buffer's gain against the 200 mVpp row.
     - The temperature-grid block bench, run once on 7106b9a.
   * - R42
     - The tests caught every mutation of the calculation functions but missed 8 of 17 in all, each in the
       code that assembles figures: the model taking the grounded load, the noise model handed a gain in
       dB, the IF pole's parts swapped, the compression figures on one load, the buffer block's figures
       from the wrong load, the noise figures with total and source swapped.
     - moderate
     - The model's figures are built by a pure function from the runs' tables, and the noise estimate's
       from its phase tables. Their tests give each load or phase unequal values, in both orders, with the
       simulator stubbed. A second mutation trial, of 13 slips in the assembly (each of the six above among
       them), applied to a scratch copy, had every one caught.
     - ``tests/test_model.py``, ``tests/test_compression.py``, ``tests/test_post.py``,
       ``tests/test_noise.py`` and ``tests/test_noise_model.py``.
   * - R43
     - The coupling preset's switches made each coupling follow the IF as it swings, so they kept its
       instantaneous value when they opened. Against a 300 ns run the window read -0.059 dB at a 0 dBm RF
       and -0.032 dB at -5 dBm on the AC-coupled load, and the compression bench reads its large points
       there.
     - serious
     - The RF starts at 4 ns (``rf_start`` in ``benches/stimulus.inc``), after the switches have opened at
       3.5 ns, so the couplings hold the LO's running charge and no IF, and the IF path has 6 ns to reach
       its level before the window. A first try with the RF at 6 ns left that start in the window and read
       the small-signal gain up to 0.027 dB low at ss_cold. Over the ten samples at ss_cold and
       ff_hot_low_supply (-40 C) the window is now within 0.020 dB of the settled gain at -30 dBm and at
       200 mVpp. At 0 dBm a residual of 0.05 to 0.2 dB remains. It follows the RF's start, as a large RF
       moves the IF path's DC by 55 to 70 mV at the buffer's input, and no preset removes it. It touches the
       compression curve's points at and above 0 dBm, not the rows (``doc/notes/mismatch-settling.md``).
     - The ``settling`` block bench at 0 dBm, -5 dBm and 200 mVpp at tt, ss_cold and ff_hot_low_supply
       (-40 C), and over the ten samples at -30 dBm and 200 mVpp, with the other benches' windows at tt,
       run once and recorded in the note.
   * - R44
     - A preset switch on a net that does not exist does not fail the run. ngspice makes a new floating
       node, the switch does nothing, and with the three nets renamed the mixer bench printed 8.464 dB
       with no preset. The settling note said the run fails.
     - serious
     - A test reads the preset's nets from ``benches/stimulus.inc`` and finds each one in the buffer's
       netlist, through the top level's instances. The note is corrected. The extracted buffer's nets
       join the test when the buffer is drawn (the whole IP drawn, step 3 of the plan).
     - ``tests/test_netlist.py``, on the schematic; the same test on the extracted netlist with step 3.
   * - R45
     - The quad's noise was taken at the IF alone. At the LO's peak the quad puts 8.6 times the source's
       noise power across the IF ports at 2.5 GHz, through the gm drains' capacitance, which the LO's
       harmonics fold down.
     - moderate
     - Each quad element's noise is split into its part at the IF, the square of its mean density at
       if_out over the period, and its folded part, the variance of its current at the IF ports in the
       2.5 GHz runs (``doc/notes/noise-estimate.md``). The bench prints the estimate and an upper bound
       under the same assumptions (``nf_dsb_bound_db``), which counts the whole mean square at the RF.
       The datasheet gives both. The estimate fell by 0.3 dB at every corner, because the earlier power
       average of the IF density had let the noise around the LO's harmonics reach the IF through the
       100 MHz transfer.
     - ``noise_figure`` and ``noise_figure_corners`` (stretch), which print the bound beside the estimate.
   * - R46
     - No test pinned the gate ratio's average or the steering's fundamental: replacing the power average
       of the gate ratio by its maximum, or the magnitude of a sum by a sum of magnitudes, passed every
       test.
     - moderate
     - Known-answer cases with a gate ratio that varies over the phases, a steering whose phase turns
       through the crossing, one quad element with a pulse at the LO's peak and a bump at the crossing,
       and two quad elements with disjoint pulses. 25 mutations of the arithmetic, on a scratch copy, were
       each caught by at least one test.
     - ``tests/test_noise.py``.
   * - R47
     - gm_bias's gate feed reads 2.29 kohm in ngspice, not about 2.5 kohm, and 6 ns is one time constant,
       not a recovery. lo_bias's 0.35 V of gm Vds holds at ss, -40 C, with 0.42 V at tt.
     - minor
     - The comments in ``cells/gm_bias.spice`` and ``cells/lo_bias.spice``, the settling note and R40 are
       corrected.
     - Reading.
   * - R48
     - ``make deps`` installed the Python packages into whatever ``python3`` came first on PATH, which a
       system Python that is externally managed refuses, so CI stopped at its first step with such a PATH.
     - moderate
     - The Makefile makes a virtual environment in ``build/venv`` from the first ``python3`` and runs pip,
       pytest, the plots and, with its ``bin/`` first on PATH, the benches' post steps and the model from
       it. ``.ci/run`` installs python3-venv where that ``python3`` lacks it.
     - The CI run on commit 32a2a9b, ``.ci/run`` on a clean clone with an empty HOME and a PATH whose
       ``python3`` is the system's (Python 3.13, SIGNOFF PASS for both configurations); on a clean clone
       with the machine's own PATH (Python 3.11), ``make test``, ``make layout`` and the mixer bench at tt,
       whose figures equal the CI run's to every printed digit.
   * - R49
     - The quieter core's budget did not close at the gain that the 200 mVpp row allows. With ideal bleed
       sources and twice the gm current the estimate reached 14.3 dB only with the gain left to rise
       (delta -1.33 dB at tt), 15.8 dB with R_L halved, and 15.0 dB with the LO swing doubled as well, the
       IF buffer then 37 % of the circuit's own noise. At ss_cold the delta follows the gain there, so the
       limit is the buffer's range and the follower's sink.
     - serious
     - The buffer was rebuilt for noise and range inside the supply. Its share of the circuit's own noise is
       20.5 % at tt on the extracted core, and the 200 mVpp delta is -0.49 dB or better at every corner. It
       draws 0.89 mA more than the old buffer at tt.
     - The ``noise`` bench and ``large_signal_gain`` at every corner.
   * - R50
     - An LO amplifier does not fit the supply row. The quad gates are about 0.2 pF a phase, so twice
       today's swing at 2.4 GHz needs a class-A tail of 1.7 mA or more (about 2.5 mA at ss_cold), and the
       quieter buffer up to 1 mA more, against 1.15 mA left after twice the gm current: 7 to 9 mA at tt
       against 6.5 mA.
     - serious
     - The supply was summed block by block (``benches/blocks/supply.sp``, ``doc/notes/quieter-core.md``)
       and the LO amplifier was not built: after the gm current doubled and the buffer grew, 5.79 mA of the
       6.5 mA is used at tt. A narrower quad did not help, because the quad's current did not fall. It
       raised the overdrive, and a wider quad (80 um) switches a weak LO better. The weak-LO row stays missed.
     - ``supply_current``; the supply block bench.
   * - R51
     - A two-stage RC polyphase for the quadrature LO, driven from 25 ohm a leg and loaded by LO
       amplifiers, loses 5 to 9 dB, and amplifiers that restore the swing would put the pair past its
       13 mA.
     - serious
     - Open, with the quadrature pair (step 4 of the plan): I and Q LO taken at the pins from the
       receiver's divider, each path buffering its LO as the single mixer does; the image-rejection row
       holds the IP's own imbalance with ideal quadrature at the pins.
     - The image-rejection row, once built.
   * - R52
     - Repeating the gain, spread and 200 mVpp rows over 10 samples at four corners on a circuit twice the
       size adds at least 150 CPU minutes to CI, past what a 2-core machine allows in 120 minutes.
     - serious
     - Open, with the quadrature pair: its gain, spread and 200 mVpp rows run at the locked corners without
       samples, the image-rejection row alone over the samples, and each new bench's CPU time measured
       before it lands.
     - CI's CPU time in the README.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that the sign-off applies to a copy of the project and
then runs the named check, which must fail. The figures below come from ``signoff sim`` runs of a patched
copy at one corner, made while the fault was written.

.. list-table::
   :header-rows: 1
   :widths: 18 34 20 28

   * - Fault
     - Slip
     - Caught by
     - What moves
   * - ``threshold_startup_open``
     - The threshold reference's start-up injector drives a floating net, so the reference never leaves
       its zero-current state.
     - ``startup``
     - The bias current error reads 100 %.
   * - ``swapped_weighting``
     - The gm bias takes one rising finger and thirteen falling ones instead of thirteen and one. The sum
       at tt is almost the same (67.8 uA against 71.0 uA), so the gain at tt hardly changes (8.06 dB
       against 8.24 dB on the transistors).
     - ``gain_spread``, 1.86 dB against 0.45 dB at ff_hot_low_supply
       (``signoff sim signoff/rhizo_mixer.toml spread --corner ff_hot_low_supply --samples 0``). In the CI
       run on commit 6e5b723 the row read 1.45 to 1.86 dB at the five corners.
     - The model's gain over temperature turns over. At tt it falls from 8.80 dB at -40 C to 7.43 dB at
       85 C, where the design rises from 8.06 to 8.30 dB, and ``model_spread_db`` grows from 0.28 to
       1.37 dB (``signoff sim signoff/rhizo_mixer.toml model --corner tt``). ``model_agreement`` still holds
       (0.07 dB), because the model reads the finger counts from the netlist that it is given.
   * - ``quad_lo_phase``
     - One quad unit (two fingers that share a gate contact) is wired to the other LO phase.
     - LVS of ``mixer_core``
     - One finger of twelve costs only about 0.35 dB of gain, so no gain row would catch it.
