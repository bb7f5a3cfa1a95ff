# FLS10: LVS refuses the schematic's wire estimate

Symptom. With its layout drawn, the LVS check of FLS10 fails before any device is compared: "the schematic holds ideal elements, which can't be drawn: cw_buf12" (`signoff run signoff/kistack10_fls.toml --only drc,lvs,pex`). DRC and extraction pass in the same run.

Cause. The FLS10 schematic still carries the 8 fF wire estimate from buf1 to buf2 (cw_buf12) that it was designed with. An ideal capacitor has no drawn counterpart, so signoff's LVS refuses the schematic. The extracted netlist carries the drawn wiring in its place (27.7 fF on buf1 and 33.5 fF on buf2), and the schematic is not simulated once the layout is given, so the estimate only affects LVS.

Check in its place. The same layout was compared with a copy of the schematic that leaves out cw_buf12 and changes nothing else, in a scratch configuration of kind analog outside the project's configurations (`signoff run` with `--only lvs`, `schematic` pointing at the copy). The result is "78 devices and 6 ports match", with every rhigh arm merged to the length of its bent schematic device.

Fix. The estimate has to leave the FLS10 schematic once the 10 V pulser simulates the drawn block, as the estimated wire loads of every drawn block do. The pulser does not yet, because with the drawn FLS10 it misses rows that the schematic shifter meets (note on the drawn FLS10 in the 10 V pulser), and its schematic simulation needs the estimate until then. So the estimate stays, and the LVS check of signoff/kistack10_fls.toml fails on it, pending, with the comparison above in its place.
