# SLS: latch woke high during the rail ramp

Symptom. With the trigger low and both rails ramping over 1 us, the SLS latch powered up with q high, and y followed VDD3 to about 1.67 V until VDDL passed the input threshold (SLS bench, tt). In the pulser this is a false IN3 pulse during power-up.

Cause. While both input devices are below threshold nothing sets the latch, and the weak cross-coupled PMOS pair resolves by its own imbalance.

Fix. A PMOS gate capacitor from qb to VDD3 pulls qb up with the rail, so the latch wakes with y low. y now stays at or under 0.20 V through the ramp at tt, ss_cold and ff_hot, at a cost of about 60 ps on the rising delay.
