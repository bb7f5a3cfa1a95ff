# FLS10: latch woke with MP1 on after the rail ramp

Symptom. In the first cut the latch came out of the rail ramp with q at VHV10 and qb at VHV while PCMD was low, so GP rested at VHV and MP1 was on. The FLS bench at tt read ramp_gp_drop_mv 3300 and high_node_drop_mv 3300, and the first rising PCMD edge at 3 us moved nothing (first cut, on the bench with a stand-in PCMD gate and MP1).

Cause. The level branches of FLS10 draw well under 1 uA, so they cannot overturn the latch PMOS, and the power-up state is set by whichever node the ramp drags up first. In the ramp q rose ahead of qb from about 150 ns on (0.83 V against 0.69 V at VDD3 = 0.5 V), and the latch PMOS on q turned on once VHV10 - VHV passed its threshold near 200 ns.

Fix. A 20 fF MIM capacitor from qb to VHV10 and another from q to VHV tilt the ramp, so qb follows VHV10 and q follows VHV before any device conducts. The two capacitors load both latch nodes alike, so the GP edges stay matched. The same bench then read ramp_gp_drop_mv 0 at tt and ff_cold (runs r02_tt and r02_ff_cold), 0 at ss_hot and 0.02 at ff_hot (r04_ss_hot, r04_ff_hot).
