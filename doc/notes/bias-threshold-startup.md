# Threshold reference start-up at ss, -40 C, 1.98 V

## What failed

At slow devices, high-resistance passives, -40 C and 1.98 V, a crossing that the locked corners leave out,
the falling current was 87 % short 10 us after a 1 us supply ramp. With a 1 ms ramp it started normally, and
the other corners were clean.

## Cause

The first start-up injector pulled the PMOS mirror's gates low. At that crossing the kick drove the loop well
past its running point (17 uA against 9.4 uA). M1 then pulled its drain node vb, which carries the 5 pF
compensation capacitor and M2's gate, down to about 0.2 V while the sense device had already switched the
injector off. With M2 off the loop collapsed back to zero current, the weak pull-up recharged the start-up
node, and the cycle repeated every few microseconds. The running state itself is stable, which is why the
operating point with `.nodeset` and the slow ramp found it.

## Fix

The injector now sources current from vdd into vb while the start-up node is high. It charges the
compensation capacitor and turns M2 on, so the loop comes up from the side where vb is already high and
settles without the collapse (1.5 us after the ramp at that crossing). Once running, the start-up node sits
near 11 mV and the injector is off. The crossing is kept as the corner ss_cold_high_supply in
`signoff/rhizo_mixer.toml`, so every row now runs there. The planted start-up fault was rewritten for the
new injector.

Runs: a scratch transient of the threshold reference's nodes through `sweeps/crossings.toml` (not kept), then
`signoff sim sweeps/crossings.toml startup` at all nine corners and crossings, which gave 0.0016 % or less.
