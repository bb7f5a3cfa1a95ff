# Driver: break-before-make a race on both edges

Symptom. The PCMD gate released the PMOS stack at a GN near 1.7 V, where MN1 still has about 1 V of overdrive, so the rising edge's dead time came only from the FLS delay. On the falling edge TBBM left 0.611 ns at ff_cold on the schematic (`signoff sim signoff/kistack.toml driver --corner ff_cold`), and every load added to the FLS side of the race shortens it. No row held either dead time.

Cause. PCMD was a NOR of IN3's complement and GN itself, with a switching threshold near the middle of VDD3. TBBM was set against a typical FLS.

Fix. GN now reaches the PCMD gate through a Schmitt detector whose output MN1_OFF rises only once GN is under MN1's threshold. Its input PMOS pair can conduct only when GN is a PMOS threshold below SM, and SM is held low by a feedback PMOS of 32 times the width-to-length ratio of its weak pull-up, so the trip does not depend on the NMOS threshold at all. A keeper and a second pull-up on SM, both gated by MN1_ON, finish the edge and hold MN1_OFF against the GN edge. Ramped over 100 ns on the detector alone, with the kit's models at each corner, MN1_OFF rises at a GN of 0.23 to 0.33 V. The driver bench prints MN1's threshold at each corner (mn1_vth_v, the GN of a copy of MN1 at 100 nA times W/L with VDD3 across it) and the GN at which MN1_OFF crosses half of VDD3 on a real edge (gn_trip_v):

| Corner | mn1_vth_v (V) | gn_trip_v (V) | dead_rise_ns | dead_fall_ns |
|---|---|---|---|---|
| tt | 0.571 | 0.008 | 3.84 | 2.67 |
| ss_cold | 0.674 | 0.005 | 3.72 | 3.46 |
| ss_hot | 0.539 | 0.008 | 5.82 | 5.03 |
| ff_cold | 0.559 | 0.010 | 2.68 | 1.49 |
| ff_hot | 0.424 | 0.014 | 4.27 | 2.25 |

These come from the schematic, `signoff sim signoff/kistack.toml driver --corner CORNER`. The slowest detector path costs about 1.8 ns at ss_hot, so the rising delay grew by about 2 ns there. The delay line's two MIM loads went from 122 to 180 fF, which lengthens TBBM and brings the falling delay back in line with the rising one. In the pulse bench the dead times are 2.82 and 1.55 ns at ff_cold, 4.46 and 2.35 ns at ff_hot and 6.12 and 5.18 ns at ss_hot (rising, falling), with width errors of -1.20, -1.23 and -1.22 ns (`signoff sim signoff/kistack.toml pulse --corner CORNER`, schematic). On the extracted driver the wiring of the detector adds about 2 ns to the rising dead time (5.95 to 6.54 ns at tt, ss_cold and ff_hot, `signoff run signoff/kistack_driver.toml --only spec`). The project rows dead_rise and dead_fall now hold both at every corner to at least 0.5 ns.
