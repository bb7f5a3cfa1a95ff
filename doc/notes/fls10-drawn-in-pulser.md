# FLS10: the drawn shifter in the 10 V pulser

Symptom. With FLS10 simulated from its layout in the 10 V pulser (a `[[cell]]` with its layout in signoff/kistack10.toml and the wire estimate cw_buf12 removed from its schematic), the pulse bench at ff_cold gives a falling dead time of -0.50 ns against the 0.5 ns of row dead_fall, so MP1 is still on when MN1 turns on, and 0.37 ns at ss_hot. Run `signoff sim signoff/kistack10.toml pulse --corner ff_cold` on a scratch copy of revision a10700f with the drawn FLS10 of its layout page, every other block from its schematic.

Cause. The drawn FLS10 is 1.7 to 3.4 ns slower than its schematic from PCMD to GP, most of it in the latch flip (Floating shifter layout of the 10 V pulser, Extracted shifter), and the GP rise that turns MP1 off at the start of the falling edge is one of these delays. TBBM was sized for the schematic shifter, as the 6.6 V driver's was before its FLS was drawn (note on TBBM and the drawn FLS).

Attempt 1, on the same copy: TBBM's two MIM loads (xcd1, xcd3) from 220 to 330 fF (14.8 um square). The falling dead time is then at least 0.78 ns (ff_cold) and the pulse bench meets every row at the five corners but lv_stress_pulsing, which is out of reach. The falling delay grows to 25.5 ns at ss_hot on the schematic driver, and the rising delay with the drawn FLS10 is 23.5 ns there, so the drawn driver's wiring has 4.5 to 6.5 ns left before 30 ns.

The other benches of the 10 V pulser on the same copy, with attempt 1, each bench at each corner (`signoff sim signoff/kistack10.toml BENCH --corner CORNER`), miss rows that the schematic shifter meets:

| Row | Figure | Where | On the schematic shifter |
|---|---|---|---|
| fls_skew | 1.185 ns | ss_hot | 0.686 ns |
| fls_skew_mismatch | 1.17 to 1.40 ns in all 30 samples | tt | 0.58 to 0.65 ns |
| shortpulse_junction | 0.497 V, MP2's drain Y2 over its well on Y1 | ss_cold | 0.240 V |
| shortpulse_junction | 0.341 V, the same junction | tt | 0.257 V |
| shortpulse_hv_stress | 3.627 V, an FLS10 kick PMOS | tt | 3.531 V |
| model_delay | no value: the driver bench's switching energy came out negative | ss_cold | -3.14 % |

fls_skew_mismatch runs the first edges after the rails rise, which the drawn shifter makes faster on the falling GP edge than later ones, and the skew of those edges is larger than in the FLS bench. The short-pulse junction is the crossover of MP2 that the weaker Y1 hold closed on the schematic (note on the PMOS whose source and drain change order), opened again because GP now moves later against Y1.

Decision. The 10 V pulser stays on the schematic FLS10, with its wire estimate, until these are mended: the skew of the drawn latch flip, the first-edge skew, MP2's crossover with the later GP and TBBM, which needs the drawn driver as well. The drawn FLS10 is signed off as a block in its own configuration. Its schematic keeps cw_buf12 for the pulser's simulation, so the block's LVS reports the ideal capacitor (note on the FLS10 wire estimate in LVS).
