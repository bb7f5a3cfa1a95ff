# Isolbox in LVS and extraction

MN4 of the 10 V driver sits in the kit's isolbox (`xiso4 x3 out vss isolbox`), so its drawing needs an isolbox that signoff's LVS accepts. This was tried on a small cell before the driver is drawn.

Test cell. One sg13_hv_nmos (w 2 um, l 0.6 um, nf 1) with its substrate tie ring, placed with `magic::gencell_makecell` and surrounded by `sg13g2::hvdeep_nwell_draw` over a 6 um by 6.6 um box, which paints the deep N-well, its N-well ring and the ring's contacts. Ports d, g, s, b (the tie ring, so the isolated p-well) and iso (the N-well ring). `signoff extract` on a scratch configuration of kind analog, outside the repository.

Results.

| Schematic | Result of `signoff extract` |
|---|---|
| the NMOS and `xiso b iso 0 isolbox w=6.0u l=6.6u` | fails: Magic can't extract the isolbox, name the project's own netlist as its `extracted` |
| the NMOS alone | matches; the extracted netlist has the NMOS with its bulk on b, and b to iso (0.56 fF) and iso to the substrate (0.65 fF) as wiring capacitance only |
| the NMOS and the isolbox, with the configuration's `extracted` naming Magic's netlist plus `Xiso b iso sub isolbox w=6.0u l=6.6u` (`signoff run --only lvs,pex`) | lvs fails: in the schematic, xiso uses isolbox, which is neither a defined subcircuit nor a device of the kit; signoff notes that the cell was extracted by the kit's KLayout deck for its isolbox; pex passes |

Magic's extraction has no isolbox device. It separates the p-well inside the deep N-well from the substrate, as the kit's note says, but neither of the isolbox's two junctions reaches the netlist, so their capacitance and their ratings (the inner junction and the well edge, note on device ratings) would be lost from the simulated block.

Consequence for the drawing. The 10 V driver has to be signed off on the project's own extracted netlist, as the 6.6 V driver is for MP3's well estimate: Magic's extraction with the isolbox instance added on the drawn deep N-well's width and length, from MN4's p-well (X3) to its isolation well (OUT) and the substrate. With the schematic as it stands, signoff's LVS refuses the isolbox instance itself, on the schematic side, so the drawn driver's LVS will fail on it. Unless that is resolved by the way the isolbox is drawn or named, it is an item of the tool (a pending row whose reason starts with 'tool:'), with the smallest own check in its place: the LVS of the driver without its isolbox, and a check that the netlist that is simulated carries the isolbox on the drawn deep N-well.
