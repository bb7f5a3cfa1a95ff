# Driver10: X3 carried up by MN4's isolation well

Symptom. With OUT high, X3 rested at 9.06 V, 30 mV under G4N, and MN3 held 3.65 V drain to source for the whole high phase (driver bench, tt). A capacitor from X3 to G4N brought X3 to 8.45 V, but MN3 then reached 3.49 V at the start of the falling edge at tt, and a capacitor from X2 to X3 in its place lifted X2 to 7.88 V and put 5.61 V across MN2 (both on the same bench at tt).

Cause. MN4 sits in an isolbox whose N-well is OUT and whose p-well is X3, and that junction (about 0.5 pF with MN4's own drain junction) couples X3 to OUT more strongly than anything else does. On the rise X3 therefore climbed with OUT faster than G4N, past the point where MN4 sets it, and nothing below X3 can pull it back: MN3's source X2 rests a threshold under G3N and MN2 is off. The isolbox also removes MN4's body effect, so its threshold is near 0.7 V rather than the 1.7 V the plan assumed, and X3 rests only a few tenths of a volt under G4N. That moves voltage from MN4 onto MN3, so the NMOS divider has b = 0.85. With the final sizes and b = 0.9, MN3 reached 3.596 V at the start of the falling edge at ff_hot (X3 9.29 V over X2 6.14 V before the edge), against 3.467 V with b = 0.85 (driver bench, ff_hot). MN4's edge start at ff_cold, the case b = 0.9 was chosen for, stays under 3.5 V at b = 0.85 because of the same lower threshold (3.466 V, its on-state VGS being the larger).

Fix. X3 has 0.5 pF to VSS, so it lags OUT on the rise and MN4 sets it under G4N (8.99 V with G4N at 9.26 V at ff_hot, MN3 2.97 V). For the start of the fall, X1 to X2 and X2 to X3 each have 0.5 pF, so X2 and X3 follow the node below them before the device between them conducts. At ff_cold MN2 fell from 3.573 to 3.475 V and MN3 from 3.526 to 3.470 V. X2's rise through the X1 to X2 capacitor pushed X1 to 3.606 V at ff_cold on the next rising edge, so X1's capacitance went to 1 pF and its helper to 20 um, which gives 3.513 V.
