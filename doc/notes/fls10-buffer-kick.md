# FLS10: buf2 kicked above VHV10 by buf1

Symptom. With the 8 fF wire estimate from buf1 to buf2 in the schematic, the FLS bench at ff_cold put 3.6024 V drain to source on xmn_buf2 and gate to source on xmn_buf3 at 5202.75 ns, against the 3.6 V limit, on the bench with a stand-in PCMD gate and MP1. buf2 was 137 mV above VHV10 at that instant, at the start of the GP rise.

Cause. buf1 rises from VHV, and the buf2 NMOS, whose source sits at VHV, conducts only once buf1 is about 1.8 V above it. Until then the wiring and the channel of the buf2 PMOS couple the whole edge into buf2, which only that PMOS holds. Widening the PMOS from 4 to 8 um adds its own gate-drain capacitance to the coupling, and took buf2 only to 102 mV above VHV10 at ff_cold (run r04_ff_cold), as the 6.6 V note on the drawn buffer found.

Fix. The buf1 PMOS was halved to 0.5 um, so buf1 rises at about half the rate and the 8 um buf2 PMOS carries the coupled current with less drop. buf2 now stays within 62 mV of VHV10 at ff_cold, and the buffer devices are no longer among the worst in the FLS bench at any corner. The slower buf1 rise delays the start of the GP rise, and the rising GP delay is the longer of the two at every corner.
