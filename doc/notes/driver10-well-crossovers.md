# Driver10: PMOS whose source and drain change order

Six PMOS of the 10 V driver have their N-well on a node that moves, not on a rail: the three tap clamps, each with its well on the tap it holds, and MP2 to MP4, each in its own well on its source. While pulsing, the well terminal is the higher one, but each of the six has moments in which its other terminal runs above it, and the p+ junction of that terminal is then forward-biased into the well. Every other PMOS of the driver has its well on the top rail of its own domain (VDD3, or VHV10 for MP1), and sees at most the 0.15 V by which a node of the low domain is kicked over VDD3 (the PCMD gate's middle node pm, 0.148 V at ff_cold in the short-pulse bench), which no well choice can improve.

The table gives the worst forward bias of each of the six over the ramp, short-pulse, pulse, driver and parked benches (pulse and short-pulse from 300 ns, driver from 200 ns, ramp and parked from 0), on revision 2d7ae64 and on the final circuit. The parked bench's rails rise in 100 ns, and its junction figure is not a judged row.

| Device | Well on | Other terminal | Where the order changes | Before | After | Treatment |
|---|---|---|---|---|---|---|
| xmp_cn3 | G3N | VDD3 (source) | G3N behind VDD3 in the ramp, and under it at the end of a short pulse's fall | 0.913 V parked, 0.580 V ramp at ss_cold, 0.373 V short pulse at tt | 0.257 V short pulse at tt, 0.105 V parked, 0.019 V ramp | G3N's 4 pF returned to VHV |
| xmp_cn4 | G4N | G3N (source) | G4N behind G3N in the ramp until xmp_cn4 conducts | 0.376 V parked, 0.297 V ramp, at ss_cold | 0.294 V parked, 0.267 V ramp, at ss_cold | none kept (note "Driver10: G3N's clamp junction in the rail ramp") |
| xmp_cp3 | G3P | VDD3 (source) | G3P under VDD3 at the end of a short pulse's fall | 0.170 V at ss_hot | 0.178 V at ss_hot | none needed |
| xmp2 | Y1 | Y2 (drain) | Y1 pulled to VHV by its helper while Y2 still follows OUT | 0.366 V short pulse at ss_cold, 0.162 V pulse at ff_cold | 0.081 V short pulse at ss_hot, 0.047 V pulse at ff_cold | Y1 helper from 32 to 24 um |
| xmp3 | Y2 | Y3 (drain) | on the fall, as MP2 | 0.125 V at ff_cold | 0.090 V at ff_cold | none needed |
| xmp4 | Y3 | OUT (drain) | on the fall, as MP2 | 0.112 V at ff_hot | 0.140 V at ff_hot | none needed |

G3N at the end of a short pulse. A trigger pulse of 8 ns alone lifts OUT only to about 6.1 V, so G3N never reaches its upper clamp. On the rise xmp_cn3 lets G3N go once G4P is a threshold under VDD3 (OUT near 2 V), but on the fall G4P lags OUT by about 0.75 V more than on the rise, and MN3's gate is pulled down by X2 as soon as the NMOS stack turns on. G3N therefore reached VDD3 with OUT still near 3 V and fell 0.373 V under it before xmp_cn3 caught it (tt, 962.6 ns). More capacitance from G3N to a rail lowers how far OUT carries G3N. With it now on VHV it no longer shapes the ramp, and a third 1.35 pF was added (4 pF in all), which gave 0.258 V at tt and 0.236 V at ss_cold. It adds 0.017 mW at tt (pulse bench, 2.851 to 2.867 mW) and raises G4P's clamp stress after a short pulse by 0.02 V at ss_cold, which the G4P change takes back (note "Driver10: G4P and G3P behind OUT after a short pulse").

MP2 at the end of a short pulse. When a short pulse interrupts a fall, the following rise is cut off while OUT is still climbing (8.2 V at ss_cold, 3650 ns), and the Y1 helper then pulls Y1 down to VHV with OUT, Y3 and Y2 still high. MP2 carries that current back from Y2 to Y1 with its gate on VHV, close to its threshold, and Y2 stood 0.366 V over MP2's well. The helper was made weaker, so Y1 falls no faster than the stack behind it can follow. With 24 um Y2 stays within 0.081 V of Y1 at every corner. The helper still holds Y1 at VHV while MP1 is off, but it pre-charges OUT less in the falling dead time (out_dead_fall_v 0.631 to 0.484 V at tt), which costs 0.048 mW at tt (2.851 to 2.898 mW) and 0.29 ns of falling delay at tt (13.12 to 13.40 ns). A weaker helper also lets Y1 dip further under VHV when the fall of a short pulse starts. MP1 drain to source and the helper gate to drain reach 3.597 V at ff_hot in the short-pulse bench (958.9 ns), against 3.569 V with 32 um and 3.583 V with 28 um. At 28 um Y2 rises 0.214 V over Y1 at ss_cold and the pulse bench draws 0.025 mW less at tt. 24 um was kept for the wider junction margin, and the 3 mV left on MP1 at ff_hot must be watched when the driver is drawn.

Attempts on the two short-pulse junctions, each run as `signoff sim signoff/kistack10.toml shortpulse --corner CORNER` on 2d7ae64 with G3N's 2.7 pF already on VHV and the change named:

| Change | tt | ss_cold | Worst junction | Kept |
|---|---|---|---|---|
| well selector for xmp_cn3: 4 um PMOS from VDD3 gated by G4P and from G3N gated by VDD3, 0.5 pF from the well to G3N | 0.342 V | | xmp_cn3 | no |
| the same with the VDD3 side gated by G3N | 0.359 V | | xmp_cn3 | no |
| the first selector without the capacitor | 0.390 V | | xmp_cn3 | no |
| G3N to VHV from 2.7 to 4 pF | 0.258 V | 0.236 V | xmp_cn3 | yes |
| well selector for MP2, 10 um PMOS each way | | 0.251 V | MP2's well behind Y1 on the rise | no |
| the same with 40 um from Y1 | 0.229 V | 0.198 V | as above | no |
| the same with 80 um from Y1 | 0.142 V | 0.201 V | as above, power unchanged (2.855 mW) | no |
| Y1 helper from 32 to 16 um | 0.029 V (MP2) | 0.029 V (MP2) | xmp_cn3 0.374 V at tt | no, 0.105 mW at tt |
| Y1 helper from 32 to 24 um | 0.053 V (MP2) | 0.071 V (MP2) | xmp_cn3 0.373 V at tt | yes |
| Y1 helper at 28 um, on the final circuit | | 0.214 V (MP2) | xmp_cn3 | no, see below |

The selectors on xmp_cn3 failed because the undershoot of G3N is smaller than a threshold, so neither selector device conducts through it, and the capacitor that lets the well follow G3N up on the rise also takes it down on the fall. A well left between the two terminals settles about halfway, which is not enough on the rise. On MP2 the selector did remove the crossover on the fall, but MP2's well, which carries all of MP2's source and drain junctions, then lags Y1 on every rise.

Results on the final circuit, short-pulse bench on 2d7ae64 with the changes of this note and of the notes "Driver10: G3N's clamp junction in the rail ramp" and "Driver10: G4P and G3P behind OUT after a short pulse":

| Corner | shortpulse_junction before | after | Worst junction after |
|---|---|---|---|
| tt | 0.373 V | 0.257 V | xmp_cn3 s-b, 962.9 ns |
| ss_cold | 0.366 V | 0.240 V | xmp_cn3 s-b, 963.2 ns |
| ss_hot | 0.191 V | 0.178 V | xmp_cp3 s-b, 967.7 ns |
| ff_cold | 0.229 V | 0.153 V | xmp_cp3 s-b, 772.8 ns |
| ff_hot | 0.267 V | 0.187 V | xmp_cn3 s-b, 963.3 ns |
