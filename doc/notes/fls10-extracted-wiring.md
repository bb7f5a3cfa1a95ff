# FLS10: wiring load of the drawn shifter

Symptom. The first floorplan of the drawn FLS10 gave GP delays of 7.68 and 7.71 ns at tt in its own bench on the extracted block (`signoff sim signoff/kistack10_fls.toml fls --corner tt`, run x1_tt), against 3.08 and 3.48 ns on the schematic (the same command with `--schematic`, run s_tt). fls10_hv_stress was 3.496 V at tt and 3.649 V at ff_cold (run x1_ff_cold), against 3.471 and 3.671 V on the schematic.

Cause. At tt the GP fall took 1.23 ns from PCMD to the kick gate (0.56 ns on the schematic), 3.38 ns from there to the latch flip (1.04 ns) and 2.99 ns in the buffer (1.48 ns). The buffer NMOS stood in the lower row and its PMOS in the upper row, so buf1 and buf2, driven by 0.5 um devices, crossed the channel and carried 52 and 55 fF of wiring. The kick capacitors of the NAND and the input capacitor stood at the far q end of the lower row, so kick_q ran the whole block (87 fF). The latch nodes ran out to the buffer on both straps (44 fF on q), and the nodes inside each level branch (foot, cascode and top nodes, 16 to 27 fF each) went up to the channel and back between neighbouring devices. Every delay-line net had its own shielded track, which made the channel 47 um high.

Attempts. Each row below is one floorplan, with the figures from `signoff sim signoff/kistack10_fls.toml fls --corner CORNER` in the run named (runs xN_CORNER), GP delays with the falling edge first.

| Floorplan | Change | tt delays | fls10_hv_stress | Wiring |
|---|---|---|---|---|
| 1 | first cut | 7.68, 7.71 ns | 3.496 V tt, 3.649 V ff_cold | q 44, buf1 52, buf2 55, kick_q 87 fF |
| 2 | buffer NMOS beside its PMOS in the upper row, twin nets on one track height | 7.27, 6.87 ns | 3.713 V ff_cold | buf1 28, buf2 34 fF |
| 3 | foot, cascode and top nodes on short straps beside the lower row | 6.11, 6.49 ns | 3.716 V ff_cold | foot 6.5 fF, the others under 1 fF |
| 4 | shield between the kick nodes | 5.77, 6.36 ns | 3.678 V ff_cold, 3.723 V ff_hot | kick_q to kick_qb 0.37 fF |
| 5 | delay-line and kick capacitors beside their stages | 6.01, 6.54 ns | 3.673 V ff_cold | dly1 77, pull_q 100 fF, not kept |
| 6 | as 4, NAND, NOR and complements next to dly1, buffer beyond the divider | 5.57, 6.19 ns | 3.677 V ff_cold, 3.720 V ff_hot | kick_q 82, bias 24 fF |
| 7 | delay line and NAND and NOR inner nodes on straps over the logic, out of the channel | 5.57, 5.97 ns | 3.696 V ff_hot | dly2 to dly6 12 to 22 fF, channel 15 um lower |
| 8 | inb on a strap between the latch-node straps | 5.43, 5.86 ns | 3.490 V tt, 3.312 V ss_cold, 3.653 V ff_cold, 3.705 V ff_hot | inb 24 fF |

Floorplans 2 and 3 raised the stress at ff_cold through the kick nodes, which is described in the note on the FLS10 kick nodes in the channel. Floorplan 8 is the drawn layout. Its wiring is 1448 fF in all (`signoff run signoff/kistack10_fls.toml`), with 36.9 fF on q, 30.3 fF on qb, 49 fF on dly1, 71 and 65 fF on the kick nodes and 78 and 41 fF on the pull nodes (`signoff extract signoff/kistack10_fls.toml kistack10_fls`).

Result. The figures of floorplan 8 against the schematic at each corner of the row are given in Floating shifter layout of the 10 V pulser, section Extracted shifter. The drawn FLS10 is still 1.7 to 3.4 ns slower than its schematic, and its skew at ss_cold is 0.91 ns against 0.54 ns on the schematic. The flip under the kick is the largest part: at tt it takes 2.2 ns from the kick gate to q at mid-rail, against 1.0 ns on the schematic, because the latch nodes, the bias nodes and the pull nodes carry 23 to 78 fF of wiring each and the level branch pulls with tens of microamps. The kick node, the pull nodes and dly1 cross the block between the logic at the qb end and the q half, and the logic row alone is about 170 um long.

The kick widens with the wiring of dly2 to dly4. On floorplan 6 kick_q stayed low for 4.43 ns at ff_hot, against 2.30 ns on the schematic (run x6_ff_hot, s_ff_hot), which left the q kick gate 0.19 V above VHV10 after a short pulse and raised fls10_hv_stress at ff_hot to 3.720 V against 3.663 V on the schematic. Floorplan 7 cut the kick to 3.21 ns and the figure to 3.696 V. On the shorter kick the flip at ff_hot is finished by the latch PMOS after the kick ends, which moved the falling GP delay at ff_hot from 6.05 to 6.72 ns.
