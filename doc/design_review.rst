Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan followed. Each
case below was worked through by hand from the requirements and the plan. The table keeps the failing
case, how serious it was, what the design does about it, and the bench or run that now covers it. Rows
R1 to R8 come from the first review and C1 and C2 from the second.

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
     - I_D*R_L is set to 0.6 V at 27 C, and the LO common mode tracks the quad's Vgs from a replica.
     - The hand runs at 85 C, 1.62 V with tt and with ff devices and low-resistance passives, recorded
       in ``doc/notes/crossings.md``. Every gm and quad device keeps 281 mV or more of saturation margin
       there.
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
     - The model will take each stage's gain at 100 MHz on its real load, with the pole at X.
     - ``model_agreement``, pending until the model is built.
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
