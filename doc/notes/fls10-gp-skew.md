# FLS10: GP delays more than 1 ns apart at ss_hot

Symptom. After the buffer fix (buf1 PMOS 0.5 um), the FLS bench at ss_hot gave 4.19 ns from the PCMD rise to the GP fall and 5.45 ns from the PCMD fall to the GP rise, a skew of 1.26 ns against the 1 ns limit of fls_skew (run f_ss_hot). The mismatch bench at tt gave a skew of 0.946 to 1.020 ns over 30 samples, with a sigma of only 17 ps (run f_mismatch).

Cause. The halved buf1 PMOS delays the GP rise, while the GP fall still started from a 1 um buf1 NMOS. The charge that the level resistor takes at each edge also makes the setting flip faster than the clearing one, which waits one stage longer for its kick. The spread over mismatch is small, so the miss was the nominal skew.

Fix. The buf1 NMOS was halved to 0.5 um as well, so both buffer edges start equally slowly. The skew became 0.38 ns at tt, 0.65 ns at ss_hot, 0.24 ns at ff_cold and 0.33 ns at ff_hot (bench with a stand-in PCMD gate and MP1, before it was joined to the 10 V driver), and both delays stay under 6 ns at ss_hot (4.75 and 5.40 ns).
