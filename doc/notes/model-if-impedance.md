# Model: IF impedance with the quad held

## What failed

The first cut of the model took the IF node impedance from an AC run of the core with its quad held in one
state, and added the buffer's input admittance from the buffer's own AC run in parallel. At tt it gave
8.95 dB against 8.24 dB from the mixer deck, an error of 0.71 dB against the 0.5 dB of `model_agreement`
(`signoff sim signoff/rhizo_mixer.toml model --corner tt`). The buffer and follower stages agreed with the
chain bench within 0.04 dB, so the whole error sat in the core.

## Cause

Runs of the core alone at tt, with the bias currents of that model run, split the core's 0.64 dB. With the quad held, the IF node impedance is 1045 ohm, or 995 ohm with the buffer's input in
parallel. With the LO running, a 100 MHz current into the IF ports sees 1003 ohm on the core alone. At each
LO crossing both switches of a side conduct, so the IF ports are joined for a moment through the pair's
drain nodes. With the real buffer on the ports it sees 923 ohm, and the held-quad admittance of the buffer
put in parallel with the running core gives 958 ohm instead. The LO mixes the IF voltage up to its
harmonics, and the buffer's input loads those products as well. A lumped RC equal to the buffer's
admittance at 100 MHz gave the same 958 ohm, so the difference is not in how that admittance was
represented. Only the real buffer on the running core gives the right figure.

## Fix

The model now measures the IF port impedance in a transient with the LO running and the buffer on the
ports. Two copies of the core run side by side: one with its IF ports held by sources, for the switching
factor, and one with the buffer as its load, driven by a differential current at 100 MHz, for the
impedance. The switching factor with held ports (0.860), the Gm with the quad held (3.63 mS) and the
running port impedance (924 ohm) give 5.27 dB for the core, the figure the chain bench reads. The model's
error at tt fell to 0.07 dB.

A first try held the IF ports with 1 F capacitors in the running copy. With them the run had not finished its
first point after two minutes, against about 6 s without them, so sources at the ports' DC level hold them
now.
