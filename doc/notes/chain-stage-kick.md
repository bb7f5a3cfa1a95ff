# Chain: inner nodes kicked past the rails by their own stage's input

Symptom. In the pulse bench at ff_hot the chain's third node n3 overshot VDD3 by 142 mV and went 144 mV below VSS, and n2 overshot by 114 mV, so the third and last stages saw 3.607 to 3.609 V and the second stage 3.579 V (`signoff sim signoff/kistack.toml pulse --corner ff_hot`, schematic). The chain bench into the real driver showed the same kicks at ff_hot (n3 150 mV and 147 mV, n2 119 mV).

Cause. Each kick is the input edge of a stage coupled through the gate-drain capacitance of that stage into its own output before the output starts to move. The third stage (1/3 um) was wider than the last stage (0.9/2 um) that it drives, so little load divided its overlap charge. n2 carried the fast edge of n1 through the second stage in the same way.

Attempts and fix. A 24 fF MIM capacitor on n2 and on n3, with the sizes unchanged, held the kicks to 61 mV or less at ff_hot but lengthened the chain delay at ss_hot from 1.53 and 1.62 ns to 2.18 and 2.13 ns, over the 2 ns budget of the chain and PCMD gate (Kistack pulser architecture, Budgets). The chain bench's deck was run at ss_hot for this, on the schematic. Smaller third stages and smaller capacitors traded one for the other and found no point that met both. The delay was then recovered at the stages that set it:

- the third stage's NMOS went from 1 to 1.5 um and the first stage's NMOS from 0.6 to 1 um, which speed the fall of n3 that starts the GN rise,
- the first stage's PMOS went from 1.8 to 1.2 um, which slows the rise of n1 into n2 and keeps the NCMD fall from kicking n1,
- the last stage's NMOS went from 0.9 to 1.2 um, because GN falling early only widens the rising edge's dead time,
- the last stage's PMOS went from 2 to 2.2 um, which brings the GN rise back to its former speed after the slower n3 fall.

The GN rise, which sets the initial current of the NMOS stack, now takes 1.69 ns at ff_hot against 1.84 ns before, and the GN fall 1.36 ns against 1.82 ns (chain bench, `signoff sim signoff/kistack.toml nchain --corner ff_hot`, schematic).

| Node, pulse bench, schematic | ff_cold over / under | ff_hot over / under |
|---|---|---|
| n1 | 59 / 55 mV | 48 / 56 mV |
| n2 | 58 / 56 mV | 54 / 49 mV |
| n3 | 55 / 41 mV | 53 / 41 mV |
| gn | 10 / 18 mV | 9 / 15 mV |

The figures come from `signoff sim signoff/kistack.toml pulse --corner ff_cold` and `--corner ff_hot`. The worst chain device is at 3.524 V at ff_cold. n1 is within 1 mV of the 60 mV budget at ff_cold, so any faster NCMD edge must be checked against it.

## The drawn driver's GN

Symptom. With the driver drawn and extracted, the chain bench missed its own delay rows at ss_hot: 2.28 ns rising and 2.15 ns falling against 2 ns (`signoff sim signoff/kistack.toml nchain --corner ss_hot --out build/x/nchain_ss_hot`, extracted driver), and 2.20 and 2.05 ns at the crossed corner ss_hot_bcs (make crossed).

Cause. GN inside the drawn driver carries 52 fF of wiring, to MN1's 16 fingers, MP4, the MN1 detector and the coupling to VDD3 under it, on top of the 50 fF estimate of the wire between the blocks. The GN driver had been sized against the schematic's gate load alone.

Fix. The GN driver went from 1.2 and 2.2 um to 1.6 and 3 um. The chain bench on the extracted driver then gave 1.945 and 1.878 ns at ss_hot, 0.918 and 0.894 ns at ff_cold and 1.327 and 1.352 ns at ff_hot, with the chain's worst device at 3.518 V (`signoff sim signoff/kistack.toml nchain --corner CORNER`). GN rises in 1.70 ns at ff_hot, against 1.8 ns before, so the initial current of the NMOS stack barely moves.
