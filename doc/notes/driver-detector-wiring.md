# Driver: rising delay lost in the drawn MN1-off detector

Symptom. On the extracted driver and FLS the rising delay at ss_hot is 31.30 ns against the 30 ns limit of the delay_rise row (`signoff sim signoff/kistack.toml pulse --corner ss_hot`). With the longer TBBM of the falling edge it reads 31.35 ns.

Cause. In that run GN falls to 50 mV 10.2 ns after the trigger, but MN1_OFF crosses half of VDD3 only at 14.2 ns, MN1_ON at 14.4 ns and PCMD at 16.3 ns. The slowest part, about 2.8 ns, is MN1_OFF climbing from VSS to 1 V once GN is down. That current comes from the weak pull-up XMP_SA through SM and XMP_SB, while XMP_SF still drains SM. The extracted netlist puts 23 fF of wiring on MN1_OFF and 22.5 fF on SM, about as much as the devices and MIM loads on those nodes, and 3.6 fF and 2.4 fF of that couple GN into SM and MN1_OFF, so MN1_OFF is first pushed about 60 mV below VSS by the GN edge. MN1_ON then carries 33 fF of wiring beside its 50 fF MIM load, and PCMD 18 fF beside its 20 fF load.

Attempts. Each was simulated on the extracted driver and FLS at ss_hot for the delay and at ff_hot for the kicks (`signoff sim signoff/kistack.toml pulse --corner ss_hot` and `--corner ff_hot`). The kick rule is 60 mV past either rail for every low-domain node.

| Attempt | Change | delay_rise_ns, ss_hot | Worst driver kick, ff_hot |
|---|---|---|---|
| 1 | XCON 50 to 25 fF, XCPCMD 20 to 10 fF | 30.94 | MN1_ON 76.2 mV |
| 2 | XCON back at 50 fF, XMN_ON 3 to 6 um, XMP_PA and XMP_PB 3 to 4 um, XCPCMD 10 fF | 30.57 | MN1_ON 62.4 mV |
| 3 | as 2 with XMP_PA and XMP_PB at 3 um, XMP_SB 3 to 6 um, XCSM 20 to 40 fF | 31.07 | SM 72.6 mV, MN1_OFF 68.5 mV |

None met the row without breaking the kick rule, so every size went back to the previous one. In attempt 2 the wider PCMD PMOS pair coupled the step of PM into MN1_ON through the overlap of XMP_PB. Attempt 3 showed that XMP_SB does not limit the climb of MN1_OFF, because SM kept rising through it and the climb rate did not change.

Fix. Not found. The row stays missed at 31.35 ns at ss_hot. The climb is set by XMP_SA against the wiring, so the next step is to scale XMP_SA and XMP_SF together, which keeps the trip point, or to shorten the MN1_OFF and SM tracks by placing the detector PMOS devices and XCSM side by side in the logic row. The PCMD gate to GP stage of the drawn FLS (8.7 ns at ss_hot) is the other large part of the rising path.
