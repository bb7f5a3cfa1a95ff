# FLS: wiring load of the drawn shifter

Symptom. The first extraction of the drawn FLS, in its own bench on the extracted netlist (signoff run signoff/kistack_fls.toml --only spec), put 3.657 V gate to source on xmn_dly3 at ff_hot, against the 3.6 V limit of fls_hv_stress, with dly2 kicked 150 mV above and 155 mV below its rails and inb by 164 mV. The same runs gave GP delays of 4.94 and 4.62 ns at ss_cold, against 2.52 and 2.13 ns on the schematic.

Cause. Every net runs on a track of the shared channel, and the input and delay-line nets span most of the block's 200 um. Successive stages ran on neighbouring tracks, so each edge kicked the next stage through up to 17 fF of coupling (dly1 to dly2). The kick gates carried 13 to 17 fF of wiring where the kick is divided, and the latch nodes 45 to 55 fF against about 20 fF of devices.

Fix. A VSS shield now runs between successive stages of the delay line and the buffer, each kick gate leaves the channel for a short strap under the upper row (8 fF), and the kick NAND's PMOS sit next to the latch PMOS. The extracted FLS then gives fls_hv_stress 3.421 V at tt, 3.266 V at ss_cold and 3.561 V at ff_hot (signoff run signoff/kistack_fls.toml --only spec), all met.

The delay is not recovered. The extracted GP delays are 5.22 and 5.16 ns at tt, 4.97 and 4.74 ns at ss_cold and 6.08 and 6.17 ns at ff_hot, against 2.65 and 2.28, 2.52 and 2.13, and 3.01 and 2.61 ns on the schematic (FLS bench, fall then rise). Most of the difference is the latch's flip under the kick, which takes 3.9 ns instead of 1.6 ns at ff_hot because the latch nodes now carry 52 to 62 fF of wiring. The schematic's break-before-make margin on the falling output edge is 0.66 ns at ff_cold and 0.80 ns at ff_hot (pulse bench), so the extracted FLS closes it.

Attempt 1. A kick of twice the strength (kick PMOS 8 um in two fingers, kick capacitor 100 fF, NAND NMOS 4 um, 50 fF on each kick node for the rail ramp) gave GP delays of 2.15 and 1.65 ns at ff_hot on the schematic (fls_stress 3.577 V) and 4.67 and 3.70 ns on the extracted FLS (signoff sim signoff/kistack_fls.toml fls --corner ff_hot). The extracted skew became -0.968 ns, next to the 1 ns limit of fls_skew, and the faster latch edge kicked buf2 130 mV above VHV, which put 3.595 V on the buffer. It was not kept.

Attempt 2. The latch core moved onto the centre line: the three buffer stages stand between the two halves, and each half continues outwards with its latch PMOS, kick PMOS, clamp NMOS and level branch. The input inverter went to the qb end and the delay line to the q end. q and qb left the channel for short Metal4 straps under and over it, joined by one Metal3 crossing, which cut their wiring from 62 and 52 fF to 30 and 27 fF (signoff extract signoff/kistack_fls.toml kistack_fls). The delay-line nets grew instead (inb 98 fF, dly3 97 fF), because the kick NAND's PMOS now stood beyond the dividers, and the extracted GP delays were 4.92 and 4.79 ns at tt (signoff sim signoff/kistack_fls.toml fls --corner tt). It was not kept.

Attempt 3. The low domain's PMOS (input inverter, delay line and kick NAND) moved into the lower row next to their NMOS, so their nets rise only to the bottom of the channel. The VSS shields now stand 0.6 um clear of their neighbours, because at 0.25 um they more than doubled the load of the delay-line nets (inb 81 fF with them and 35 fF without on the same floorplan, signoff extract signoff/kistack_fls.toml kistack_fls). The delay line's capacitors moved to the upper row, and the q and qb straps stand 1.5 um apart. This is the committed layout. Its wiring is 762 fF in all, with 28 fF on q, 26 fF on qb, 50 fF on inb and 56 fF on dly3.

| Corner | GP delays, extracted | GP delays, schematic | Skew, extracted | fls_hv_stress | Junction forward bias |
|---|---|---|---|---|---|
| tt | 4.69 and 4.38 ns | 2.65 and 2.28 ns | -0.31 ns | 3.449 V | 0.149 V |
| ss_cold | 4.39 and 4.03 ns | 2.52 and 2.13 ns | -0.36 ns | 3.299 V | 0.164 V |
| ff_hot | 5.53 and 5.22 ns | 3.01 and 2.61 ns | -0.31 ns | 3.590 V | 0.118 V |

The extracted figures are from signoff sim signoff/kistack_fls.toml fls --corner CORNER, the schematic delays from the FLS bench (signoff sim signoff/kistack.toml fls --corner CORNER, schematic). The target of about 1 ns over the schematic is missed at every corner. At tt the GP rise spends 0.83 ns from PCMD to the kick gate (0.32 ns on the schematic), 2.40 ns from the kick to the latch flip (1.33 ns) and 1.15 ns in the buffer (0.62 ns). The flip took 2.55 ns in attempt 2 and takes 2.40 ns here, although q carries half the wiring of the first floorplan. q falls only by the level current of its branch, and inb, which gates that current, still carries 50 fF of wiring and rises in 0.54 ns against 0.16 ns on the schematic. The buffer nets carry 24 and 26 fF and the bias nodes 26 fF. The extracted FLS therefore still closes the break-before-make margin on the falling output edge. Three attempts are recorded, and the best of them is the committed layout.
