# mult does not multiply a device

An nfet_01v8 instance with `mult=4` carried the same drain current as one with no multiplier (15.9 uA in a one-point test at tt), while `m=4` carried four times as much. In the kit's subcircuits `mult` only scales the mismatch spread. The bias cells therefore give a multi-finger device both `m=N` and `mult=N`: `m` multiplies the current and `mult` sizes the mismatch for the whole device, which is one draw.
