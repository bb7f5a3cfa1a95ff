# Chain: GN edges too fast for the NMOS stack

Symptom. The first chain, tapered to 8 and 16 um at lengths of 0.45 and 0.4 um, gave GN edges of about 0.2 ns, and its lengths were below those rated for 3.3 V of gate drive.

Cause. A fast GN edge turns MN1 fully on before X2 and OUT begin to move, which raises the initial current of the stack and the stress at the start of the falling edge.

Fix. Every stage now uses 0.6 um NMOS and 0.5 um PMOS lengths, and the last stage is weak (0.9/2 um), giving GN edges of about 1.5 ns at tt into MN1, MP4 and 50 fF of wire, with a chain delay near 1 ns.
