# Driver: break-before-make a race on both edges

Symptom. The PCMD gate released the PMOS stack at a GN near 1.7 V, where MN1 still has about 1 V of overdrive, so the rising edge's dead time came only from the FLS delay. On the falling edge TBBM left 0.611 ns at ff_cold on the schematic (`signoff sim signoff/kistack.toml driver --corner ff_cold`), and every load added to the FLS side of the race shortens it. No row held either dead time.

Cause. PCMD was a NOR of IN3's complement and GN itself, with a switching threshold near the middle of VDD3. TBBM was set against a typical FLS.

Fix. GN now reaches the PCMD gate through a Schmitt detector whose output MN1_OFF rises only once GN is under MN1's threshold. Its input PMOS pair can conduct only when GN is a PMOS threshold below SM, and SM is held low by a feedback PMOS of 32 times the width-to-length ratio of its weak pull-up, so the trip does not depend on the NMOS threshold at all. A keeper and a second pull-up on SM, both gated by MN1_ON, finish the edge and hold MN1_OFF against the GN edge. Ramped over 100 ns on the detector alone, with the kit's models at each corner, MN1_OFF rises at a GN of 0.23 to 0.33 V. The driver bench prints MN1's threshold at each corner (mn1_vth_v, the GN of a copy of MN1 at 100 nA times W/L with VDD3 across it) and the GN at which MN1_OFF crosses half of VDD3 on a real edge (gn_trip_v):

| Corner | mn1_vth_v (V) | gn_trip_v (V) | dead_rise_ns | dead_fall_ns |
|---|---|---|---|---|
| tt | 0.582 | 0.013 | 3.81 | 2.55 |
| ss_cold | 0.687 | 0.008 | 3.66 | 3.32 |
| ss_hot | 0.547 | 0.012 | 5.76 | 4.81 |
| ff_cold | 0.572 | 0.016 | 2.69 | 1.43 |
| ff_hot | 0.433 | 0.022 | 4.31 | 2.15 |

These come from the schematic, `signoff sim signoff/kistack.toml driver --corner CORNER`. The slowest detector path costs about 1.8 ns at ss_hot, so the rising delay grew by about 2 ns there. The delay line's two MIM loads went from 122 to 180 fF, which lengthens TBBM and brings the falling delay back in line with the rising one. In the pulse bench the dead times are 2.83 and 1.52 ns at ff_cold, 4.49 and 2.30 ns at ff_hot and 6.05 and 5.04 ns at ss_hot (rising, falling), with width errors of -1.17, -1.30 and -0.65 ns (`signoff sim signoff/kistack.toml pulse --corner CORNER`, schematic). The project rows dead_rise and dead_fall now hold both at every corner to at least 0.5 ns.
