# Test inputs

These files are inputs for the tests of the measurement code. Some were written by the project's own benches
and kept as they came out of ngspice, and the rest were written by hand in the same format.

| File | Origin |
|---|---|
| loops_*_ac.txt, loops_*_op.txt | written by `python3 -m rhizo.loops` (the `loops` bench) at tt on the first bias blocks |
| startup_reference.txt, startup_sample.txt | written by `benches/startup.sp` at tt with the 1 us ramp, after the bias matching change |
| show_sample.txt | ngspice `show m : vdsat vds id` of a one-device test deck |
| show_core.txt, mixer_op_devices.txt | written by hand in the layout of ngspice's `show` output, with the names of the schematic core |
| core_schematic.spice | the drawn core's three cells and mixer_core, written by hand from their schematics |
| core_extracted.spice | 13 device lines and 4 wire capacitors cut from the extracted mixer_core that a `mixer` run at tt listed in its cells.spice |
| show_extracted.txt | written by hand in the layout of ngspice's `show` output, for the devices of core_extracted.spice |
| model_bias.txt | seven rows (-40, -15, 10, 27, 35, 60 and 85 C) cut from the bias sweep that a `model` run at tt wrote |
| model_stage_table.csv | composed in the layout of the model's stage table from round numbers, so that each gain follows from the stage equations in closed form |
| noise_cells.spice | 15 device lines and 2 wire capacitors cut from the extracted mixer_core, and gm_bias, as a `noise` run at tt listed them in its cells.spice |
