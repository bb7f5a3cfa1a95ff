# Driver10: tap clamps that did not hold, then let the taps overshoot

Symptom. In the first cut of kistack10_driver, the NMOS-side taps were not held at VDD3 while OUT was low: G4N sat at 0.58 V and G3N at 1.78 V before the first rising edge, OUT rested at 0.26 V, and a clamp carried 6.24 V drain to source (driver bench, benches/kistack10/driver.sp, tt, with GP from a stand-in). Once those clamps held, the taps overshot on the rising edge instead: G3N reached 8.50 V and G4N 10.33 V at tt, 5.20 V across the clamp from G3N to VDD3.

Cause. The two NMOS-side clamp PMOS had their wells on VHV10, above every tap, which raised their threshold to about 2.1 V against 2.0 to 2.6 V of gate drive, so neither conducted. With the wells on their own upper node they conducted, but each clamp lets its tap go about a threshold before OUT reaches VDD3 (and the PMOS side's NMOS clamps, 6.6 V above the substrate, about 1.7 V past VHV). From there the MIM capacitors carried the taps up in their own ratio, referred to the release point rather than to the rail, and a 1 MOhm divider cannot correct that within an edge.

Fix. Each middle tap is now clamped at both ends of its range: G3N and G3P to VDD3 while OUT is low (PMOS gated by G4P) and to VHV while OUT is high, so the capacitors only carry them between the two ends. On the tt bench G3N then stayed within 2.75 to 6.70 V and G3P within 3.14 to 6.73 V. Three further changes came from the fast corners, where every tap device has the 135 mV left by VDD3 at 3.465 V:

| Run (driver bench) | Change | Worst tap device |
|---|---|---|
| ff_cold | G3P's clamp to VHV gated by G4N, which dips under VDD3 at the end of the fall | 3.674 V, VHV to G4N |
| ff_cold | that clamp gated by Y2 (G3N's upper clamp already tied to G3P instead of VHV) | 3.616 V, G4P to VDD3 as G4P passes VHV at the top of the rise |
| ff_cold | G4P to G3P capacitance from 1.35 to 2 pF | 3.587 V |
| ff_cold | 2.7 pF, OUT to G4P from 1.35 to 1 pF | 3.554 V |
| ff_cold | G4P to G3P clamp from 48 to 96 um | 3.525 V |

No clamp gated by G4N now faces VHV, so the dip of G4N at the end of the fall only reaches MN4 and the G4N to G3N clamp. The Y2-gated clamp also caps MP3's VSG at about one NMOS threshold through the rise, which moved the rise at ss_hot from 13.22 to 13.45 ns. Off, no clamp carries more than 0.12 % of its divider's current at ff_hot (XMP_CN4 with OUT high, against 11.7 uA in the NMOS divider), from a copy of the driver with a zero-volt source in series with each clamp on the same bench.
