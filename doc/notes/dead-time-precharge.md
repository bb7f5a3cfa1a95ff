# Dead-time pre-charge of OUT from VDD3

Symptom. OUT moves before the stack that owns the edge turns on. On the rising edge it rises from 0 V towards VDD3 once MN1 is off and before MP1 turns on, and on the falling edge it falls from VHV towards VDD3 once MP1 is off and before MN1 turns on.

Cause. The middle-node holds do it. Once GN falls, the X1 hold (MP4 of the 6.6 V driver, gated by GN) pulls X1 to VDD3, and MN2 (gate VDD3) and MN3 (gate G3N, at VDD3 while OUT is low) pass that up to OUT until OUT is about a threshold below their gates. So VDD3 charges the CMUT through MP4, MN2 and MN3 for the whole rising dead time. On the falling edge the Y1 hold (MN4, gated by GP) pulls Y1 to VDD3 once GP rises, and MP2 and MP3 pass OUT's charge back into VDD3 until MN1 turns on.

The pulse bench prints the move as out_dead_rise_v and out_dead_fall_v, the largest over its three pulses. At tt with the drawn driver and FLS (`signoff sim signoff/kistack.toml pulse --corner tt`, sources of revision 7e484c4, figures read again from that run's raw file by the post of the next revision), the three pulses alike:

| Edge | Dead time | OUT moves | Charge (15 pF times the move) |
|---|---|---|---|
| rising, MN1 off to MP1 on | 8.65 ns | 0.369 V up, from 0.005 V | 5.5 pC into the CMUT from VDD3 |
| falling, MP1 off to MN1 on | 3.24 ns | 0.341 V down, from 6.589 V | 5.1 pC from the CMUT into VDD3 |

On the schematic at tt (same bench with `--schematic`) the rising dead time is 4.5 ns and OUT rises by 0.20 V, and on the falling edge it falls by 0.45 V.

Decision. The pre-charge is kept on purpose. It draws its charge from VDD3 instead of VHV and returns the falling edge's first charge to VDD3 instead of VSS, so it saves about 44 uW at tt (5.5 pC at 6.6 V less 3.3 V, and 5.1 pC at 3.3 V, at 1.25 MHz) and stresses no device beyond the edge itself. Only the holds carry it, and both are sized for leakage, so OUT moves by a few tenths of a volt within a dead time. It is the seed of a three-level mode, in which a deliberate step of OUT through VDD3 (and VHV in the 10 V pulser) recycles the CMUT's charge. The 10 V pulser has the same paths through its X1 and Y1 holds, and its pre-charge is measured on its own pulse bench.
