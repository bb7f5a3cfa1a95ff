# Driver: break-before-make gates coupling past the rails

Symptoms. In the driver and pulse benches at tt, the delayed input IND of the NCMD gate went 0.64 V below VSS as NCMD fell, GN dipped 0.13 V below VSS as PCMD fell, and the inner node of a NOR's PMOS stack rose 0.35 V above VDD3. Each forward-biases a junction past 0.3 V, and the same events reach 3.6 V at ff_cold.

Causes. IND was driven by a minimum inverter, and the fast fall of NCMD coupled into it through the gate-drain overlap of the NOR's 8 um PMOS. GN comes from the deliberately weak last stage of the chain, and the PCMD NOR loaded it with an 8 um PMOS whose drain was the NOR output. In the other order the PMOS stack node floated while the input on the output side switched.

Fixes. The last delay stage was widened to 2/4 um and IND given a 54 fF MIM load. The PCMD NOR was halved (1 and 4 um) with GN's PMOS moved to the VDD3 side. The NCMD NOR keeps IN on the VDD3 side. The driver bench at tt then showed no driver junction above 0.25 V.
