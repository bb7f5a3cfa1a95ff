# SLS: unequal edge delays

Symptom. The two edge delays of the SLS differed by 0.18 to 0.24 ns at first (SLS bench, tt), which lands directly in the pulse-width error.

Cause. The rising edge of y waits for the weak latch PMOS to pull q up, while the falling edge follows the strong input device.

Fix. The first buffer stage's NMOS went from 1 to 2 um, which lowers its switching threshold so that it answers early in the slow rise of q, and the output PMOS went to 6 um. The gap is now under 0.09 ns.
