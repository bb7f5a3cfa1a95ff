# FLS10: kick gate left above VHV10 by a gate hold

Symptom. In the FLS bench at tt (first cut, with a stand-in PCMD gate and MP1) the kick gate of qb reached 10.74 V, 0.84 V above VHV10, at 9697 ns while qb was at VHV. The drain junction of the hold PMOS on that gate was forward-biased by 0.843 V, and the kick PMOS saw about 4.1 V from gate to drain. The event came in the short-pulse sequence, a 2 ns PCMD pulse 2 ns after a normal pulse.

Cause. The first cut tied each kick gate to VHV10 through a PMOS gated by the opposite latch node, so that the overshoot at the end of a kick could not outlast it. Once the kicked node had flipped, that PMOS restored the gate to VHV10 while the kick node was still low. When the kick node returned, the gate was pushed a full kick above VHV10. If the latch was flipped back before the kick node returned, the hold PMOS was already off and nothing removed the excess.

Fix. The hold PMOS were removed. Each kick gate is restored by its rhigh alone, now 1 MOhm, and the kick nodes return within a stage (2 um NAND and inverter PMOS), so the gate overshoots only by what the resistor and the kicked node's own swing add during the kick. The worst forward bias of any FLS10 junction in the same bench is then 0.14 V at tt (run r04_tt), and 0.17 V on the final circuit (run g_tt).
