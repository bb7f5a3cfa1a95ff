# SLS: low latch node driven below ground

Symptom. In the pulse bench at tt the SLS latch node q went 0.44 V below VSS as the trigger rose, and the latch PMOS and first buffer stage saw 3.74 V.

Cause. When ab falls, the 8 um input device on q turns off, and its channel charge and gate-drain overlap pull q down. q is held low only by the weak latch PMOS being off, so nothing but the drain junction stops it.

Fix. Two 0.5 um NMOS keepers, cross-coupled from the latch nodes to VSS, hold the low node at ground while the opposite node is high. They are off before their own node must rise, so the delays moved by under 20 ps (SLS bench, tt and ss_cold). The pulse bench at tt then showed 0.23 V of junction forward bias and 3.53 V of stress at worst in the SLS.
