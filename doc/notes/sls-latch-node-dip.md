# SLS: low latch node pulled below ground by the opposite node's fall

Symptom. In the pulse bench at ff_hot the SLS latch node q went to -0.30 V at 400.86 ns as the trigger rose, so the latch PMOS saw 3.768 V drain to source and the input device's drain junction 0.303 V forward (`signoff sim signoff/kistack.toml pulse --corner ff_hot`, schematic). The first buffer stage and the power-up capacitor on qb saw 3.76 V at the mirror events.

Cause. The waveforms show that the dip does not form while ab falls and the input device on q turns off. q is still within 20 mV of ground then. It forms in the next 0.3 ns, while the input device on the other side pulls qb down from VDD3. Over that interval the keeper on q is turning off with qb, and the latch PMOS on q has not yet turned on, so q is held by nothing while the gate charge of the cross-coupled devices (the keeper and the latch PMOS gated by qb, and the conducting latch PMOS whose gate is q) couples the fall of qb into it. The dip is set by that charge against the capacitance of q, and the keeper's width barely enters.

Attempt with wider keepers. Keepers of 2 um at L 0.6 um, with everything else unchanged, left the q dip at 204 mV (207 mV before) and raised the qb dip from 62 to 145 mV, because the wider keepers couple more of the opposite node's fall than they hold (SLS bench at ff_hot, schematic, with the driver's input as load). The rising delay grew from 1.49 to 1.68 ns. The keepers went back to 0.5 um.

Fix. The dip is divided down by capacitance on the latch nodes, and the coupling itself is cut where it is cheap:

- the latch PMOS went from L 1 um to 0.5 um, which halves its gate area and doubles its drive, and the SLS still flips at ss_cold with VDDL at 1.08 V,
- q carries a 38 fF MIM capacitor to VSS, qb a 54 fF one to VDD3, where it adds to the power-up bias,
- yb carries 14 fF against the kick of the fast fall of q through the first buffer stage.

q rises through the weak latch PMOS, and qb falls through an input device with 1.08 V of gate drive at the slow corners, so both capacitors are paid for in the rising delay. The trigger edge itself is not slowed.

| Figure, schematic | ff_cold | ff_hot |
|---|---|---|
| q below VSS, pulse bench | 33 mV | 44 mV |
| qb below VSS, pulse bench | 41 mV | 53 mV |
| worst SLS device, pulse bench | 3.507 V | 3.518 V |

The pulse bench figures come from `signoff sim signoff/kistack.toml pulse --corner ff_cold` and `--corner ff_hot`. The delays below are the SLS bench's, from the trigger through the kit inverters and their 50 fF loads to y, into the driver's input (`signoff sim signoff/kistack.toml sls --corner CORNER`, schematic). The limit is the worst-corner budget of the inverter and SLS, 5.3 ns (Kistack pulser architecture, Budgets). The typical rising delay is above that section's typical figure of 1.6 ns.

| SLS bench, schematic | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| delay, rising (ns) | 2.46 | 3.68 | 4.43 | 1.53 | 2.01 |
| delay, falling (ns) | 2.04 | 2.92 | 3.63 | 1.30 | 1.78 |
| worst device (V) | 3.3425 | 3.1619 | 3.1698 | 3.5074 | 3.5190 |
| junction forward bias (V) | 0.0425 | 0.0269 | 0.0348 | 0.0407 | 0.0531 |
