# Driver10: G3N's clamp junction in the rail ramp

Symptom. In the ramp bench of the 10 V pulser the p+ source of xmp_cn3, on VDD3, is forward-biased into its N-well on G3N by 0.580 V at ss_cold (594 ns), 0.484 V at tt and ff_cold and 0.423 V at ss_hot, against 0.3 V. ff_hot gives 0.285 V. The short-pulse bench shows the same junction at 0.373 V at tt, after a short trigger pulse. From `signoff run signoff/kistack10.toml` on revision 6dc662c, schematic.

Cause. xmp_cn3 holds G3N at VDD3 while OUT is low, and its gate is G4P, the lower PMOS tap, which the rail ramp couples up through the PMOS-side capacitors to about 1.4 V while VHV rises. So xmp_cn3 conducts only once VDD3 is about a threshold above G4P, near 1.7 V at ss_cold. Until then G3N is held by its capacitors alone: 2.7 pF to VDD3 against 1.9 pF to G4N, which is tied to G3N and coupled to OUT, and the gate capacitance of MN3. G3N therefore rises more slowly than VDD3 (0.47 V against 0.63 V at 300 ns at ss_cold), and when MN1 turns on in the ramp (near 500 ns) and discharges X1 to X3 and OUT, the gates of MN3 and MN4 pull G3N and G4N down further. The well is on G3N because G3N is the higher terminal in every other state (VDD3 to VHV).

Attempts, each run as `signoff sim signoff/kistack10.toml ramp --corner ss_cold` on a copy of the sources of 6dc662c with the one change:

| # | Change | junction_forward_v at ss_cold |
|---|---|---|
| 1 | 5.4 pF from G3N to VDD3 instead of 2.7 pF | 0.425 V |
| 2 | 1.35 pF more from G4N to VDD3 | 0.499 V |
| 3 | both | 0.371 V |
| 4 | TBBM's two MIM loads, NCMD's load and the chain's n2 load returned to VDD3, so that NCMD and GN power up high and the X1 hold never pre-charges OUT in the ramp | 0.576 V |

Attempt 4 did make GN follow VDD3 from 400 ns, and X1 stayed at 0 V, but OUT was still lifted to 0.67 V through the PMOS stack while the floating shifter woke, and G3N lagged VDD3 as before. It confirms that the lag comes from G3N's own capacitive split while xmp_cn3 is off, not from the pre-charge.

Decision. The design is left as it was, and junction_ramp stays pending at 0.580 V. Capacitance alone would need several times the present 2.7 pF and changes how the taps divide through the edges, which the stress rows at ff were tuned on. The lever that remains is the clamp's gate: a node that is low early in the ramp and is at least G3N less a threshold whenever OUT is high, or a well that follows the higher of G3N and VDD3. Either changes the tap network and is next work.
