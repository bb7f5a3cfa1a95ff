# Driver: top-gate coupling larger than the divider ratio

Symptom. In the first cut of kistack_driver at tt (driver bench, FLS stood in by a behavioural source that is not committed), G3P fell to -0.51 V at the end of the falling edge and G3N rose to 7.04 V, above VHV, on the rising edge. MP3 stayed on, Y2 followed OUT to ground, and MP2 saw 4.65 V source to drain. The rising edge took 17 ns, because G3P rose with OUT to 5.2 V and starved MP3.

Cause. The MIM capacitors were sized for the divider ratio alone. The gate capacitance of MN3 and MP3 couples the gate to its own channel, which moves with OUT, so the effective ratio was near 0.85 instead of 0.6. The capacitors also couple the whole output swing, while the dividers only act in their own half (the case of the second review of the plan). The clamps of the first cut (16 um and 8 um) could not hold the gates against that current.

Fix. The capacitor to OUT was made smaller and the one to VDD3 larger, counting the stack device's gate capacitance as part of the upper arm, and the PMOS side moved to a ratio of 0.5 so that Y2 rests near 1.4 V. The clamps, MP6 on G3N (gate OUT, well at VHV) and MN6 on G3P (gate OUT), were widened to 48 um and 24 um. After the fix the driver bench at tt showed G3P between 1.35 and 3.42 V and G3N between 2.84 and 6.12 V.
