# FLS10: pulsed pull-down drove the latch node below VHV

Symptom. In the FLS bench at tt (first cut, with a stand-in PCMD gate and MP1) the pulsed pull-down of qb stayed on for 8 ns after the first rising PCMD edge (3005 to 3013 ns) and pulled qb to 5.39 V, 1.2 V below VHV, while q was already at VHV10.

Cause. pull_qb is the complement of kick_q, and kick_q returned through a 0.5/1 um NAND PMOS into its 100 fF ramp load, so the pull lasted as long as that slow return. The pulsed input device was 1/0.6 um, several hundred microamps, far more than the 1 um clamp on qb could take once the latch had flipped.

Fix. The pulsed input devices became 0.5/1.8 um (about 72 uA at tt), the clamps 3 um, and the NAND and inverter PMOS that end each kick 2 um. The clamp on the falling node then took the rest of the pulsed current after the flip, and qb stayed within 84 mV of VHV in the same bench at tt (run r04_tt). The final circuit uses 0.5/2.4 um pulsed inputs, because the charge taken by the level resistor at each edge now does the first part of the pull (see the note on the level branch). Its low latch node stays within 118 mV of VHV at tt, the worst of it in the short-pulse sequence (run g_tt).
