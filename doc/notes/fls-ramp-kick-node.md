# FLS: kick node lifted above VDD3 in the rail ramp

Symptom. In the ramp bench at ss_cold (signoff sim signoff/kistack.toml ramp --corner ss_cold, schematic) the drain of the kick NAND's PMOS on kick_q was forward-biased by 0.317 V at 244 ns, against the 0.3 V limit of junction_ramp. The other corners stayed under it.

Cause. The kick gate follows VHV through its 0.6 MOhm restore resistor and couples the ramp through the 50 fF kick capacitor into kick_q. At 244 ns VDD3 is about 0.45 V, below every threshold, so no device holds kick_q and it rises with the ramp above the VDD3 well of the NAND PMOS.

Fix. A 25 fF MIM capacitor was added from kick_q and from kick_qb to VSS. It divides the coupled ramp without touching the kick gates, where added capacitance would divide the kick itself, and it keeps the NAND PMOS in the low-domain well. With every FLS fix in place, the FLS's worst junction in the same run is 0.088 V (xmp_kqb1 at 324.6 ns), and junction_ramp reads 0.127 V at ss_cold, set by the driver's xmp_pb, 0.103 V at tt, 0.073 V at ss_hot, 0.120 V at ff_cold and 0.070 V at ff_hot (ramp bench at each corner, schematic).
