# FLS10: level branch current limit

Symptom. The first cut limited each level branch with a 0.5/200 um NMOS gated by VDD3 in series with the input switch, for about 0.8 uA at tt. In the FLS bench at tt (first cut, with a stand-in PCMD gate and MP1) the node between that device and the cascodes read 11.0 V at 300 ns in the ramp, above every rail, and the first rising PCMD edge put 22.3 V on the pulsed input device (xmn_pul_qb, drain to source, 3005 ns). The second cut took the current through a 4 MOhm rhigh between the switch's source and VSS instead. At ff_hot the cascode gated by VDD3 then saw 3.687 V drain to source at 5201.77 ns (run r04_ff_hot): as inb rose, foot_q fell from 2.82 to 1.79 V within 0.1 ns while mid_q stayed at 5.93 V.

Cause. No physical path can take a node above VHV10, so the 200 um device was taken to lie outside what its model handles and was not used again. In the second cut the resistor's body capacitance, drained to VSS while the switch is off, took charge from foot as soon as the switch closed, and foot fell faster than the cascode could pull mid down behind it.

Attempt. The resistor was moved above the switch, so that foot no longer sees its capacitance. The rising flip then lost the pull that this charge had given it: at ff_cold and ff_hot q never rose (bench with a stand-in PCMD gate and MP1), and with weaker latch PMOS the GP fall came 6.2 ns after PCMD at tt (run r07_tt). It was not kept.

Fix. The resistor stays below the switch, and the charge it takes at each edge is used on purpose, as a short strong pull ahead of the kick. The cascode gated by VDD3 became 2 um wide and the foot capacitors 15 fF, so mid follows foot down. A 0.5 um NMOS on the opposite phase empties the resistor's capacitance within a nanosecond, so the pull is there after a short PCMD pulse too. xmn_cas1_q then reads 3.579 V at the same instant at ff_hot (run g_ff_hot).
