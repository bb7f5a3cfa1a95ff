# Model10: FLS10 noise deck fails its operating point beside the pulsing copy

Symptom. The first FLS10 noise deck followed the 6.6 V deck, with a pulsing copy (10 V driver, chain, FLS10 and CMUT, rails rising from zero) beside a held copy (FLS10 on a copy of the 10 V PCMD gate's pull-up). In `signoff sim signoff/kistack10.toml model --corner tt` the first operating point of the bisection, at 2.5 mA of hold current, failed through dynamic gmin stepping, source stepping and the transient operating point, and gave nan on every node. Single operating points of the same deck converged with 0 and 0.3 mA of hold current and failed from 0.5 mA up, where PCMD is pulled below ground. With PCMD forced through 1 Ohm they converged at 2.0, 1.6 and 1.4 V and failed at 1.2, 1.0 and 0.3 V. The held copy alone converged at every one of these points, each in well under a second.

Cause. The two copies share only ground, and each needs gmin stepping to converge (the unpowered 10 V driver does in the driver bench too). Together they do not converge once the held shifter sits far from its threshold, and ngspice names the isolbox diode of MN4 in the unpowered copy (xdrv.xiso4) when it gives up. Because the bisection starts at 2.5 mA, the deck never reaches the threshold.

Fix. The 10 V shifter's noise comes from two decks. benches/model/fls10_noise.sp holds the held copy alone and prints the threshold and the input noise of PCMD's rising edge, with the bisection of the 6.6 V deck. benches/model/fls10_slew.sp holds the pulsing copy and writes PCMD and GP, and the model bench reads PCMD's slew through 60 mV about that threshold on its first rise after 140 ns, with GP checked to fall through the mean of VHV and VHV10, as the 6.6 V deck does within ngspice. Both converge at every corner.

The SLS noise deck of the 6.6 V pulser loads the shifter with the 6.6 V driver, which the 10 V netlist does not hold. benches/model/sls10_noise.sp loads it with the 10 V driver instead, whose rails rise over 100 ns as in the 10 V SLS bench, so its operating point is the unpowered one, and the trigger edges are moved after the rails. Its figures equal those of the 6.6 V deck on the schematics (note on noise sources, second table) to four digits at every corner, because the noise output v(a, ab) and the trigger's slew lie ahead of the shifter's output.

## Results

Each figure is from `signoff sim signoff/kistack10.toml model --corner CORNER` on revision 2d7ae64 with the 10 V model bench added (uncommitted), every block from its schematic with wire estimates, because the 10 V blocks are not drawn yet. Every noise and jitter figure is an estimate from .noise, as in the note on noise sources.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| FLS10 threshold (V) | 1.543 | 1.424 | 1.516 | 1.576 | 1.677 |
| FLS10 input noise, rising (uV) | 524.5 | 530.2 | 515.1 | 512.8 | 521.9 |
| PCMD slew, rising (V/ns) | 4.65 | 3.78 | 2.79 | 7.28 | 5.15 |
| FLS10 jitter, rising (ps) | 0.113 | 0.140 | 0.185 | 0.0705 | 0.101 |
| SLS input noise (uV) | 128.0 | 90.54 | 144.2 | 118.1 | 178.4 |
| trigger slew, rising and falling (V/ns) | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| SLS jitter (ps) | 0.107 | 0.0838 | 0.134 | 0.0895 | 0.135 |
| SLS and FLS10, rising output edge (ps) | 0.155 | 0.163 | 0.228 | 0.114 | 0.169 |
| falling output edge (ps) | 0.107 | 0.0838 | 0.134 | 0.0895 | 0.135 |

The FLS10 jitter is about half of the 6.6 V shifter's on the schematic, because the 10 V PCMD gate's pull-up is 5 um wide rather than 3 um, which lowers the noise at PCMD and raises its slew.
