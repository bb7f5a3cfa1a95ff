# Driver10: G4P and G3P behind OUT after a short pulse

Symptom. In the short-pulse bench at ss_cold, G4P's clamp xmn_cp4 (gate on OUT, source on G3P) carried 3.627 V gate to source at 3660.8 ns, against 3.6 V. The pulse is the 8 ns one that follows a normal pulse by 10 ns. It arrives while OUT is falling, stops the fall at 4.4 V, lifts OUT again to 8.2 V and then lets it fall from there. At the end of that fall OUT was at 0.84 V with G3P still at 4.37 V and G4P at 2.59 V. A normal fall at the same corner leaves 3.474 V on the same device (pulse bench). From `signoff sim signoff/kistack10.toml shortpulse --corner ss_cold` on revision 2d7ae64.

Cause. While OUT falls, G3P is brought down only through its 2.7 pF to G4P and by xmp_cp3, which is gated by G4P and holds G3P at VDD3. G4P in turn follows OUT through 1 pF and MP4's gate, and xmn_dp4 keeps it within a threshold of OUT. The 8 um xmn_dp4 left G4P 1.76 V over OUT at the worst instant, so xmp_cp3 had not yet turned on and G3P lagged the divider's value by 0.8 V. After the interrupted fall the taps start their last fall out of step with OUT, which adds about 0.15 V to the worst normal fall.

Fix. xmn_dp4 is 32 um instead of 8 um. It now carries G4P down behind OUT at the end of the fall (1.40 V at 3662 ns, against 1.72 V), and G3P follows through xcp2 and xmp_cp3. xmn_cp4 peaks at 3.424 V at ss_cold after the short pulse and at 3.337 V in the pulse bench. xmn_dp4 conducts only on the fall. The change adds 0.002 mW at tt (pulse bench, 2.851 to 2.853 mW) and lowers G4P's minimum in the driver bench by at most 0.062 V (g4p_low 0.470 V at ff_hot).

Attempts, each run as `signoff sim signoff/kistack10.toml shortpulse --corner CORNER` on 2d7ae64 with the change named, on top of either G3N's 2.7 pF on VHV alone or the final circuit. The figures are the worst device of the driver alone.

| Change | On top of | ss_cold | ff_cold | ff_hot | Kept |
|---|---|---|---|---|---|
| xmn_dp4 from 8 to 32 um | G3N's 2.7 pF on VHV | 3.430 V | 3.619 V | 3.644 V | yes |
| xmp_cp3 from 24 to 96 um | G3N's 2.7 pF on VHV | 3.322 V | 3.750 V | 3.620 V | no |
| xmp_cp3 from 24 to 48 um | final circuit | 3.293 V | 3.693 V | 3.601 V | no |
| xmp_cp3 from 24 to 96 um | final circuit | 3.327 V | 3.761 V | 3.598 V | no |
| 1.35 pF more from G3P to VHV | final circuit | 3.712 V | 3.676 V | 3.609 V | no |

The Y1 helper at 24 um (note "Driver10: PMOS whose source and drain change order") also lowers this figure, to 3.607 V at ss_cold on its own. A wider xmp_cp3 holds G3P nearer VDD3 at the end of the fall, but it also holds G3P down through the short rise of a 4 ns pulse alone at ff_cold, and the fall that follows then carries G3P further under VDD3 (xmn_cp3, drain to source). More G3P capacitance makes G3P lag OUT further.

Results on the final circuit, short-pulse bench on 2d7ae64 with the changes of this note and of the notes "Driver10: G3N's clamp junction in the rail ramp" and "Driver10: PMOS whose source and drain change order". The row's worst device is given, and the worst device of the driver alone where another block sets the row.

| Corner | shortpulse_hv_stress before | after | Row's worst device after | Driver alone before | Driver alone after |
|---|---|---|---|---|---|
| tt | 3.531 V | 3.531 V | FLS10 xmp_kick_qb g-d | 3.508 V, xmn_cp4 g-s | 3.472 V, xmn_cp3 d-s, 966.5 ns |
| ss_cold | 3.627 V | 3.424 V | xmn_cp4 g-s, 3660.9 ns | 3.627 V, xmn_cp4 g-s | 3.424 V, xmn_cp4 g-s |
| ss_hot | 3.433 V | 3.433 V | FLS10 xmp_kick_qb g-d | 3.305 V, xmn_cp3 d-s | 3.313 V, xmn_cp3 d-s, 967.7 ns |
| ff_cold | 3.659 V | 3.659 V | FLS10 xmp_kick_qb g-d | 3.613 V, xmn_cp3 d-s | 3.618 V, xmn_cp3 d-s, 772.8 ns |
| ff_hot | 3.819 V | 3.819 V | FLS10 xmp_kick_qb g-d | 3.645 V, xmp_cn3 g-s | 3.639 V, xmn_cp3 d-s, 967.2 ns |

The driver alone still exceeds 3.6 V at ff_cold and ff_hot, so the row stays missed there after FLS10's kick is mended. In both cases G3P falls under VDD3 at the end of the fall of a short pulse alone (4 ns at ff_cold, 8 ns at ff_hot), by 0.15 V and 0.17 V, and xmn_cp3 holds VHV less G3P. xmp_cp3 conducts at that instant but is too weak to stop G3P, and the wider xmp_cp3 that stops it at ff_hot loses at ff_cold, as given above. This is left open.
