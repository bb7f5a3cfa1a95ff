# Driver: middle nodes kicked past VDD3 at the start of an edge

Symptom. In the driver bench at ff_cold, MN1 saw 3.66 V drain to source at the start of the falling edge, and MP1 3.54 V at the start of the rising edge, against the 3.6 V limit.

Cause. X1 rests at VDD3, held by MP4, which turns off as GN rises. The gate-to-drain overlap of MN1 couples the GN edge into X1 before MN1 conducts, and at -40 C the higher threshold leaves more of the edge to couple. X1 carried only the junctions of MN1 and MN2, about 160 fF, so the kick was 0.19 V. Y1 is kicked the same way by GP through MP1.

Fix. A MIM capacitor of about 0.5 pF was added from X1 to VSS and from Y1 to VHV. MN1's peak fell to 3.50 V and MP1's to 3.49 V at ff_cold, with the fall time moving from 4.53 to 4.57 ns.
