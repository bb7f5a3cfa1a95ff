# Driver: break-before-make overlap on the falling edge

Symptom. In the first pulse bench at tt, MN1 turned on 0.86 ns before MP1 had turned off on each falling edge (dead_fall_ns = -0.86).

Cause. TBBM was set against a behavioural stand-in for the FLS that switched GP in a fraction of a nanosecond. The real FLS and buffer take about 2.2 ns from PCMD to GP, and MP1 needs a little more to turn off.

Fix. The delay line's MIM loads went from 54 to 122 fF. The pulse bench at tt then gave 1.2 ns of dead time on the falling edge and 1.8 ns on the rising one.
