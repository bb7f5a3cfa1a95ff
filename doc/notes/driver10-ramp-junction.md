# Driver10: G3N's clamp junction in the rail ramp

Symptom. In the ramp bench of the 10 V pulser the p+ source of xmp_cn3, on VDD3, was forward-biased into its N-well on G3N by 0.580 V at ss_cold (594 ns), 0.484 V at tt and ff_cold and 0.423 V at ss_hot, against 0.3 V. ff_hot gave 0.285 V. The parked bench, whose rails rise in 100 ns, showed the same junction at 0.91 V (not a judged row there). From `signoff run signoff/kistack10.toml` on revision 6dc662c, schematic, and repeated with `signoff sim signoff/kistack10.toml ramp` on revision 2d7ae64.

Cause. xmp_cn3 holds G3N at VDD3 while OUT is low, and its gate is G4P, the lower PMOS tap, which the rail ramp couples up through the PMOS-side capacitors to about 1.4 V while VHV rises. So xmp_cn3 conducts only once VDD3 is about a threshold above G4P, near 1.7 V at ss_cold. Until then G3N is held by its capacitors alone: 2.7 pF to VDD3 against 1.9 pF to G4N, which is tied to G3N and coupled to OUT, and the gate capacitance of MN3. G3N therefore rose more slowly than VDD3 (0.47 V against 0.63 V at 300 ns at ss_cold), and when MN1 turns on in the ramp (near 500 ns) and discharges X1 to X3 and OUT, the gates of MN3 and MN4 pull G3N and G4N down further. The well is on G3N because G3N is the higher terminal in every other state (VDD3 to VHV).

Fix. G3N's capacitance to a rail returns to VHV instead of VDD3. While pulsing, both rails are AC ground, so the taps move exactly as before and the capacitor carries no average current. In the ramp VHV rises twice as fast as VDD3, so G3N now leads VDD3 (0.655 V against 0.470 V at 250 ns at ss_cold) and xmp_cn3's source stays under its well. The capacitor sees VHV less G3N, at most 3.65 V (24 % of its breakdown, short-pulse bench at ff_hot). It was later raised from 2.7 to 4 pF for the short-pulse junction (note "Driver10: PMOS whose source and drain change order").

Attempts, each run as `signoff sim signoff/kistack10.toml ramp --corner ss_cold` on the sources of 6dc662c (1 to 4) or 2d7ae64 (5 on) with the change named:

| # | Change | junction_forward_v at ss_cold | Worst junction |
|---|---|---|---|
| 1 | 5.4 pF from G3N to VDD3 instead of 2.7 pF | 0.425 V | xmp_cn3 |
| 2 | 1.35 pF more from G4N to VDD3 | 0.499 V | xmp_cn3 |
| 3 | both | 0.371 V | xmp_cn3 |
| 4 | TBBM's two MIM loads, NCMD's load and the chain's n2 load returned to VDD3 | 0.576 V | xmp_cn3 |
| 5 | G3N's 2.7 pF returned to VHV | 0.266 V (tt 0.209 V, ff_cold 0.227 V, ff_hot 0.126 V) | xmp_cn4 |
| 6 | half of G3N's 2.7 pF returned to VHV | 0.325 V (tt 0.328 V) | xmp_cn3 |

Attempt 4 made GN follow VDD3 from 400 ns, and X1 stayed at 0 V, but OUT was still lifted to 0.67 V through the PMOS stack while the floating shifter woke, and G3N lagged VDD3 as before. Attempt 6 leaves G3N too little lead to ride through MN1's turn-on at 542 ns. Attempt 5 was kept. In it xmp_cn3 itself peaks at 0.074 V.

G4N's clamp. With G3N no longer behind VDD3, the largest forward bias in the ramp is xmp_cn4's source on G3N over its well on G4N, 0.267 V at ss_cold on the final circuit (236 ns), and 0.294 V at ss_cold in the parked bench's 100 ns power-up (0.297 V and 0.376 V before the change). Until G3N is a threshold above OUT, xmp_cn4 is off and G4N holds 0.585 of G3N, set by 1.9 pF to G3N against 1.35 pF to OUT. The lag at the moment xmp_cn4 starts to conduct is therefore about 0.4 of its threshold at any ramp rate and any lead of G3N (the third 1.35 pF of G3N returned to VDD3 instead gave 0.266 V). The changes tried on it all traded the lag for something worse, and the well stays on G4N:

| Change (on the final circuit unless noted) | Ramp, ss_cold | Cost |
|---|---|---|
| 0.5 pF from G4N to VHV10 (ramp on attempt 5) | 0.181 V | on the final circuit G4N lags OUT on the rise, and xmp_cn4 carries 3.861 V gate to source at ff_cold and 3.908 V at ff_hot (driver bench) |
| 0.5 pF from G4N to VHV (on attempt 5) | 0.220 V | as above, not pursued |
| G4N to G3N from 1.9 to 2.4 pF | 0.244 V | xmp_cn3 0.361 V at tt after a short pulse |
| G4N to G3N from 1.9 to 2.8 pF | 0.227 V | xmp_cn4 3.72 to 3.78 V gate to source (short-pulse bench, every corner) |
| well selector of two 4 um PMOS (G4N over VDD3, G3N over G4N) | 0.435 V | the well floats while neither conducts and sinks 0.4 V under both terminals |
| the same with 0.25 pF from the well to G4N | 0.312 V | as above |

Results on the final circuit, `signoff sim signoff/kistack10.toml ramp --corner CORNER` on 2d7ae64 with the changes of this note and of the notes "Driver10: PMOS whose source and drain change order" and "Driver10: G4P and G3P behind OUT after a short pulse":

| Corner | junction_ramp before | junction_ramp after | Worst junction after |
|---|---|---|---|
| tt | 0.484 V | 0.211 V | xmp_cn4 s-b, 205 ns |
| ss_cold | 0.580 V | 0.267 V | xmp_cn4 s-b, 236 ns |
| ss_hot | 0.423 V | 0.166 V | xmp_cn4 s-b, 193 ns |
| ff_cold | 0.485 V | 0.228 V | xmp_cn4 s-b, 204 ns |
| ff_hot | 0.285 V | 0.126 V | xmp_cn4 s-b, 166 ns |

hv_stress_ramp, junction_reverse_ramp, mim_voltage_ramp and settles_low change by less than 1 % at every corner. Note that the fix relies on VHV rising with or ahead of VDD3. An order in which VDD3 rises first would put G3N behind it again, and such orders are not yet simulated.
