# FLS: level branch foot lifted above VDD3

Symptom. The kick NAND's holding PMOS (0.3 um) and the level input devices (0.35/1.2 um) come out of the kit's generators with source and drain Metal1 below the minimum area and too close to the gate contact, so their layout failed M1.d and M1.b. With the input devices at 0.5/1.7 um the node foot_q rose 69 mV above VDD3 at ff_hot, and at 0.5/1.8 um it rose 142 mV, which put 3.607 V drain to source on xmn_in_q at 5201.60 ns (signoff sim signoff/kistack.toml fls --corner ff_hot, schematic), against the 3.6 V limit of fls_stress.

Cause. While its branch is off, the foot node floats, held only by its junctions and the cascode's source, about 5 fF. When inb rises, the longer input device couples its gate charge into the foot before its own current can pull the foot down.

Fix. The holding PMOS became 0.5/0.5 um and the input devices 0.5/1.8 um, with which the FLS draws 73.8 uA from VDD3 parked at tt against 73.6 uA with the first devices (FLS bench, tt), and an 8 fF MIM capacitor holds each foot. With 15 fF the foot stayed at VDD3 as well, but the falling latch node then lost the branch's help and GP's rise came 0.12 ns later at ff_hot. With 8 fF neither foot passes VDD3 at ff_cold or ff_hot and fls_stress reads 3.578 V at ff_cold and 3.577 V at ff_hot, set by xmn_inb's gate at the PCMD kick.
