# 10 V driver layout: LVS of the drawn isolbox

Symptom. With MN4 drawn in its isolbox, `signoff run signoff/kistack10_driver.toml --only drc,lvs,pex` fails LVS with "in the schematic, xiso4 uses isolbox, which is neither a defined subcircuit nor a device of the kit", and notes that the cell was extracted by the kit's KLayout deck for its isolbox. DRC and pex pass (run folder signoff_final, area 98,226 um2).

Cause. As on the small cell of the note "Isolbox in LVS and extraction", signoff's LVS refuses the schematic's isolbox instance itself, whatever the drawing or the configuration's `extracted` netlist carries.

Check in its place. The same GDS matches a copy of the schematic without its xiso4 line (`signoff run --only lvs` on a scratch configuration outside the repository), so every device and net other than the isolbox is as in the schematic. The netlist that is simulated carries `xiso4 x3 out vss isolbox w=45.0u l=12.0u`, the size of the drawn deep N-well, which is also the schematic's.

Fix. None in the design. The failure is an item of the tool.
