# FLS: kick path coupling past the rails

Symptoms. The first kick path put the latch PMOS at 3.66 V and the kick PMOS at 3.6 to 3.7 V gate to drain at ff_cold, and lifted inb 0.16 V above VDD3 (FLS bench). In the pulse bench at tt, the inner node of each kick NAND went 0.41 V below VSS, which forward-biased the NMOS junctions there.

Causes. The restore of the kick gate and the NAND input edges coupled q, the kick gate and inb past their rails. The inner node of each NAND stack floats while its upper device is off, so the charge of the lower device turning off drove it below ground.

Fixes. The restore resistor went from 0.2 to 0.6 MOhm, the NAND PMOS that ends the kick was made long, the early input's PMOS narrow, and the early input moved to the bottom of the NMOS stack. A 74 fF MIM capacitor was added on each NAND's inner node, after which the pulse bench at tt showed no FLS junction above 0.1 V.
