# FLS: wiring load of the drawn shifter

Symptom. The first extraction of the drawn FLS, in its own bench on the extracted netlist (signoff run signoff/kistack_fls.toml --only spec), put 3.657 V gate to source on xmn_dly3 at ff_hot, against the 3.6 V limit of fls_hv_stress, with dly2 kicked 150 mV above and 155 mV below its rails and inb by 164 mV. The same runs gave GP delays of 4.94 and 4.62 ns at ss_cold, against 2.52 and 2.13 ns on the schematic.

Cause. Every net runs on a track of the shared channel, and the input and delay-line nets span most of the block's 200 um. Successive stages ran on neighbouring tracks, so each edge kicked the next stage through up to 17 fF of coupling (dly1 to dly2). The kick gates carried 13 to 17 fF of wiring where the kick is divided, and the latch nodes 45 to 55 fF against about 20 fF of devices.

Fix. A VSS shield now runs between successive stages of the delay line and the buffer, each kick gate leaves the channel for a short strap under the upper row (8 fF), and the kick NAND's PMOS sit next to the latch PMOS. The extracted FLS then gives fls_hv_stress 3.421 V at tt, 3.266 V at ss_cold and 3.561 V at ff_hot (signoff run signoff/kistack_fls.toml --only spec), all met.

The delay is not recovered. The extracted GP delays are 5.22 and 5.16 ns at tt, 4.97 and 4.74 ns at ss_cold and 6.08 and 6.17 ns at ff_hot, against 2.65 and 2.28, 2.52 and 2.13, and 3.01 and 2.61 ns on the schematic (FLS bench, fall then rise). Most of the difference is the latch's flip under the kick, which takes 3.9 ns instead of 1.6 ns at ff_hot because the latch nodes now carry 52 to 62 fF of wiring. The schematic's break-before-make margin on the falling output edge is 0.66 ns at ff_cold and 0.80 ns at ff_hot (pulse bench), so the extracted FLS closes it.

Attempt 1. A kick of twice the strength (kick PMOS 8 um in two fingers, kick capacitor 100 fF, NAND NMOS 4 um, 50 fF on each kick node for the rail ramp) gave GP delays of 2.15 and 1.65 ns at ff_hot on the schematic (fls_stress 3.577 V) and 4.67 and 3.70 ns on the extracted FLS (signoff sim signoff/kistack_fls.toml fls --corner ff_hot). The extracted skew became -0.968 ns, next to the 1 ns limit of fls_skew, and the faster latch edge kicked buf2 130 mV above VHV, which put 3.595 V on the buffer. It was not kept.
