# FLS: nodes kicked past their rails on fast edges

Symptoms. In the pulse bench at ff_hot (signoff sim signoff/kistack.toml pulse --corner ff_hot, schematic, first cut) several FLS nodes went past their rails: dly2 by 106 mV above VDD3 at 403.79 ns, GP by 77 mV above VHV at 1205.53 ns, buf2 by 64 mV above VHV at 787.85 ns, and PCMD, the FLS input, by 132 mV above VDD3 at 785.71 ns, which put 3.597 V gate to source on xmn_inb and xmn_in_qb. With the real driver in the FLS bench, PCMD rose 163 mV above VDD3 and xmn_inb saw 3.628 V (signoff sim signoff/kistack.toml fls --corner ff_hot). Every low-domain and floating node is budgeted 60 mV beyond its rails at ff_cold and ff_hot.

Causes. Each kick is the channel and overlap charge of a device that is turning off, pushed into the node that this same device was holding. The dly2 stage had 1 um long devices switched by the fast edge of the minimum inverter dly1. GP took the charge of the 10 um last buffer PMOS as buf2 rose in about 0.3 ns. PCMD is kicked by the driver's own PCMD gate as the driver's input inverter switches, with only about 35 fF on the node.

Fixes.

| Node | Change | Reason |
|---|---|---|
| dly1 | 8 fF MIM load | the minimum inverter takes the fast inb edge |
| dly2 | stage 0.5/0.6 and 1/0.5 um, 44 fF in place of 1 um long devices and 24 fF | less channel charge, same share of the kick width |
| dly4 | stage 0.5/0.6 and 1/0.5 um, 20 fF | see the note on the kick NAND |
| buf2, GP | buf2 PMOS 3 to 1 um, NMOS 2 to 3 um | buf2 rises slowly, so little charge reaches GP, while GP still rises fast |
| PCMD | 30 fF MIM load at the FLS input | damps the kick of the PCMD gate |

GP's rise ends MP1's current ahead of the NMOS stack on the falling output edge, so the buffer keeps a strong NMOS on buf2 and only its PMOS was made weak. A 50 fF load on PCMD held it to 95 mV above VDD3 in the FLS bench, but cut the falling edge's dead time at ff_cold to 0.46 ns in the pulse bench (signoff sim signoff/kistack.toml pulse --corner ff_cold), against 0.54 ns with 30 fF. The remaining PCMD kick of about 112 mV comes from the PCMD gate in the driver and is left to be fixed there.

A weaker level branch (input device 0.35/2.4 um) was tried to lower the static drop of the latch's low node. At ff_hot the kick then lifted q only to 4.2 V and the latch stopped with qb at 5.4 V, so no GP edge came (FLS bench, ff_hot). The branch helps the kick by pulling the falling node, so the input device stays at 0.35/1.2 um.

Results. Worst excursion beyond each node's rails in the FLS bench after these fixes and those of the level branch foot, schematic (signoff sim signoff/kistack.toml fls --corner ff_cold, and --corner ff_hot), from the end of the rail ramp on. The low domain runs from VSS to VDD3 and the floating domain from VDD3 to VHV.

| Node | Domain | ff_cold above | ff_cold below | ff_hot above | ff_hot below |
|---|---|---|---|---|---|
| in (PCMD) | low | 113 mV | 59 mV | 112 mV | 61 mV |
| inb | low | 25 mV | 35 mV | 20 mV | 37 mV |
| dly1 | low | 45 mV | 37 mV | 39 mV | 36 mV |
| dly2 | low | 23 mV | 19 mV | 21 mV | 16 mV |
| dly3 | low | 36 mV | 38 mV | 35 mV | 40 mV |
| dly4 | low | 21 mV | 11 mV | 23 mV | 11 mV |
| kick_q | low | 32 mV | 7 mV | 27 mV | 0 |
| kick_qb | low | 24 mV | 7 mV | 21 mV | 0 |
| kick_q_s | low | 0 | 13 mV | 0 | 8 mV |
| kick_qb_s | low | 0 | 10 mV | 0 | 6 mV |
| foot_q | low | 0 | 0 | 0 | 0 |
| foot_qb | low | 0 | 0 | 0 | 0 |
| q | floating | 13 mV | 69 mV | 2 mV | 66 mV |
| qb | floating | 13 mV | 71 mV | 2 mV | 68 mV |
| bias_q | floating | 0 | 42 mV | 0 | 39 mV |
| bias_qb | floating | 0 | 43 mV | 0 | 41 mV |
| buf1 | floating | 23 mV | 8 mV | 13 mV | 7 mV |
| buf2 | floating | 57 mV | 47 mV | 52 mV | 47 mV |
| gp | floating | 50 mV | 50 mV | 47 mV | 46 mV |

The low latch node rests 66 to 71 mV below VDD3 at the fast corners. This is the static drop of the clamp NMOS carrying the level branch current, within the 0.1 V that the architecture allows it, and it sets bias_q and bias_qb 0.6 of that below VDD3. It is not a kick, but it takes the same margin, so the latch PMOS and clamps reach 3.533 V at ff_hot and 3.547 V at ff_cold. The kick gates are left out of the budget, because any capacitance there divides the kick. After each kick they rise up to 0.34 V above VHV at ff_hot while their own node is at VHV, which turns the kick PMOS harder off and stresses nothing. The cascode nodes of the level branches swing between the domains and are judged by device stress alone.
