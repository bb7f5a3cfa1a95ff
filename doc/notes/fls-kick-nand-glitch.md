# FLS: kick NAND firing at the wrong edge

Symptom. In the pulse bench at ff_hot (signoff sim signoff/kistack.toml pulse --corner ff_hot, schematic) the kick PMOS of q saw 3.606 V gate to drain at 795.96 ns and that of qb 3.596 V at 2013.16 ns, against the 3.6 V limit. At the falling trigger edge kick_q, which should stay high there, dipped to 1.08 V at 788.75 ns. Its kick gate fell 1.8 V below VHV, so the kick PMOS pushed q back up while q was falling, and when kick_q recovered the gate was left 73 mV above VHV with q already at VDD3.

Cause. The early input of each NAND sat at the bottom of its stack, with 74 fF on the inner node. At the opposite edge the early input turns off first and leaves the inner node at ground. When the late input then turns the upper device on, kick_q shares its charge with those 74 fF while only the 0.3 um PMOS holds it.

Fix. The early input was moved to the top of the stack and the inner-node capacitors were removed. At the opposite edge the upper device is now already off when the late input turns the lower one on, so kick_q shares no charge. The lower device turns off only at the end of a kick, while the upper one still ties the inner node to kick_q, so the undershoot that the capacitors once held does not return. The inner node now jumps by up to 0.6 V when the upper device turns on, which lifted dly4 by 75 mV through the lower device's gate (FLS bench, signoff sim signoff/kistack.toml fls --corner ff_hot). The dly4 inverter was shortened to 0.6/0.5 um and loaded with 20 fF, after which dly4 stayed within 32 mV of its rails. With every FLS fix in place, the FLS bench gives the kick PMOS 3.533 V at ff_hot and 3.536 V at ff_cold, drain to source while their node rests below VDD3, and the kick NANDs at most 3.509 V.
