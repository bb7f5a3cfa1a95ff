# FLS10: kick node pushed above VDD3 by its twin in the channel

Symptom. On the second floorplan of the drawn FLS10, fls10_hv_stress rose to 3.713 V at ff_cold, against 3.649 V on the first floorplan and 3.671 V on the schematic (`signoff sim signoff/kistack10_fls.toml fls --corner ff_cold`, runs x2_ff_cold and x1_ff_cold). The worst device was xmn_kqb, pull_q to kick_qb, in the short PCMD pulses (8206.2 ns), and the PMOS on the same node had its source 0.22 V above its VDD3 well. kick_qb reached 3.688 V, 0.22 V above VDD3. On the third floorplan the same device gave 3.716 V (run x3_ff_cold).

Cause. The second floorplan put the two kick nodes on neighbouring channel tracks, 0.25 um apart over about 200 um, which left 38.9 fF between them (`signoff extract signoff/kistack10_fls.toml kistack10_fls`). kick_q and kick_qb swing in opposite directions, and when kick_q rose at the end of its kick, kick_qb, held only by its 2 um PMOS and 100 fF, was pushed above VDD3.

Fix. A VSS shield now runs between the kick_q and kick_qb tracks, 0.6 um clear of each. Their coupling fell to 0.37 fF, and fls10_hv_stress at ff_cold fell to 3.678 V (run x4_ff_cold), set again by the q kick PMOS as on the schematic. The worst forward bias of any junction fell to 0.119 V at ff_cold.
