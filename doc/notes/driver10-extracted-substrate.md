# 10 V driver layout: MN4's p-well taken as the substrate in the extracted netlist

Symptom. In the netlist that `make layout` writes for kistack10_driver, every capacitor to the substrate was written to X3, MN4's p-well inside its isolbox, and no capacitor went to VSS. X3 carried 1,342 fF to other nets, of which the top cell's extraction gives only 257 fF as coupling between X3 and its neighbours (113 fF to OUT and 105 fF to X2, from the wide tracks next to X3 in the channel of the NMOS stack). The transistors were connected correctly, with MN4's body on X3 and every other NMOS body on VSS.

Cause. Magic's extraction of the top cell names its substrate VSS, but each transistor cell has a substrate of its own, and the flat netlist names the substrate after MN4's, which is X3. Magic has no option to name the substrate of the flat netlist.

Fix. The layout script rewrites the capacitors to X3 after the extraction. Each keeps the coupling that the top cell's extraction gives between X3 and that net, and the rest, the net's capacitance to the substrate, goes to VSS (1,126 fF in all on the final drawing, with X3's own 40 fF of wiring). The capacitance of MN4's gate and wiring over its own p-well, a few fF, then goes to VSS instead of X3. The rows on the extracted block were run on the rewritten netlist (`signoff sim signoff/kistack10_driver.toml driver --corner CORNER`, run folders ext5_tt, ext5_ss_cold, ext5_ff_cold and ext5_ff_hot). Two earlier runs on the netlist as Magic wrote it gave 3.401 V at tt and 3.592 V at ff_hot for driver10_hv_stress.
