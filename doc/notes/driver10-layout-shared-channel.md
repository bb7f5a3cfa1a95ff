# 10 V driver layout: a channel shared by two rows

Symptom. The first drawing of kistack10_driver placed the NMOS stack face down over the channel of its own tap capacitors, and the PMOS capacitor row face down over the channel of the PMOS stack, so that each stack and its capacitors would share one channel. Magic's extraction in `make layout` then gave a subcircuit with only six ports (in, pcmd, ncmd, gn, gp, vdd3, vss), because OUT, VHV10, X1, Y1, Y2 and several taps had merged into VSS, and both plates of XCX1 and XCX23 sat on one net.

Cause. Every pin leaves its row on a metal3 line that runs to its track. With rows on both sides of a channel, a line coming down from a stripe of the NMOS stack and a line coming up from a capacitor tab can fall at the same x, and they overlap over the part of the channel that both cross. The rows are placed without regard to each other's pin positions, so such overlaps are many. Each row taken alone extracted correctly, facing up or facing down.

Fix. Every row faces up into a channel of its own, as in the 6.6 V driver, and a net with tracks in several channels joins them on its metal5 spine at the right edge. The capacitor rows are placed directly above the stacks, the PMOS tap capacitors first, so their tracks lie next to the stack channels. `make layout` then gave all ten ports, and the LVS of the block without its isolbox matched (`signoff run` on a scratch configuration with the schematic less its xiso4 line, `--only lvs`).
