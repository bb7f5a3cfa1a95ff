# Model10: model delays 1.4 to 3.1 % short of the pulser

The model of the 10 V pulser uses the 6.6 V pulser's equations unchanged. No term counts the devices of a stack, so only the levels change: GP's 50 % point is the mean of VHV and VHV10, OUT's is half of VHV10, and the driver's bias power counts VHV10, VHV and VDD3. The terms come from the 10 V SLS, chain and driver benches and the delays are held against the 10 V pulse bench, through `python3 -m kistack.modelbench vhv10`.

Symptom. model_delay is met at every corner, but the model is short of the pulser at all five, most on the rising edge at ss_cold. Each figure is from `signoff sim signoff/kistack10.toml model --corner CORNER` on revision 2d7ae64 with the 10 V model bench added (uncommitted), every block from its schematic with wire estimates. The pulser's delay is the largest of its three pulses.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rising delay, model (ns) | 12.80 | 14.61 | 20.17 | 8.774 | 12.74 |
| rising delay, pulser (ns) | 13.12 | 15.08 | 20.70 | 8.930 | 12.92 |
| falling delay, model (ns) | 13.01 | 14.59 | 21.26 | 8.626 | 13.12 |
| falling delay, pulser (ns) | 13.12 | 14.70 | 21.44 | 8.689 | 13.24 |
| delay_error_pct (%) | -2.43 | -3.14 | -2.55 | -1.75 | -1.38 |
| rise time, model (ns) | 8.58 | 9.64 | 12.92 | 6.03 | 8.40 |
| fall time, model (ns) | 7.54 | 7.21 | 11.87 | 5.21 | 8.76 |
| width error, model (ns) | 0.21 | -0.02 | 1.09 | -0.15 | 0.37 |
| energy per pulse, model (nJ) | 2.286 | 2.043 | 2.073 | 2.528 | 2.587 |
| energy per pulse, pulser (nJ) | 2.281 | 2.036 | 2.068 | 2.524 | 2.585 |

Cause. No term is missing. The pulse bench's waveform was cut at the same 50 % points as the terms (trigger to IN3, IN3 to NCMD, NCMD to GN, GN to PCMD, PCMD to GP and GP to OUT on the rise, trigger to IN3, IN3 to NCMD, NCMD to GN and GN to OUT on the fall), and the segments add up to the pulser's delay. Three terms carry most of the difference (the pulser's figure is the largest of its three pulses, in ns).

| Term | tt, model | tt, pulser | ss_cold, model | ss_cold, pulser | ss_hot, model | ss_hot, pulser |
|---|---|---|---|---|---|---|
| NCMD to GN, falling (chain_off) | 0.951 | 1.060 | 0.977 | 1.083 | 1.435 | 1.614 |
| PCMD to GP (fls) | 2.867 | 3.084 | 2.692 | 3.094 | 4.389 | 4.745 |
| NCMD to GN, rising (chain_on) | 1.277 | 1.326 | 1.349 | 1.393 | 1.918 | 2.013 |

Every other term is within 0.06 ns of the pulser's segment at tt, 0.07 ns at ss_cold and 0.09 ns at ss_hot.

The FLS term is taken from the driver bench's first PCMD edge, 200 ns after the rails. FLS10 flips faster on its first edge after power-up than on later ones, and the driver bench's second edge, at 1100 ns, gives 3.078 ns at tt, 3.087 ns at ss_cold and 4.735 ns at ss_hot, within 0.01 ns of the pulser's later pulses at every corner. The 6.6 V model has the same bias (4.431 ns on the first edge and 4.565 ns on the second at tt, extracted shifter).

The chain bench drives NCMD from a 2 um and 4 um inverter, which is stiffer than the driver's NCMD gate with its 20 fF MIM. A copy of the tt chain deck with a 1 um and 1 um inverter and 60 fF on GN gave 0.986 and 1.317 ns, against the pulser's 1.060 and 1.326 ns.

The pulser carries 60 fF of wire estimate on GN and GP, and the block benches 50 fF. A copy of the tt driver deck with 60 fF moved the FLS term by 0.006 ns and the PCMD gate's by 0.010 ns, so the difference is small.

Fix. None, as the row is met with more than 6 % to spare. Taking the rising terms from the driver bench's second edge would remove most of the FLS part, but the 6.6 V model would then change as well, and its figures are kept as they are.
