# FLS: buffer node kicked above VHV in the drawn block

Symptom. With the drawn FLS and driver joined in the pulse bench at ff_cold, the FLS's last buffer NMOS saw 3.6046 V gate to drain at 2388.9 ns, against the 3.6 V limit (`signoff sim signoff/kistack.toml pulse --corner ff_cold --out build/y/pulse_ff_cold`). The FLS bench gave 3.6052 V on the same device at ff_cold (`--out build/y/fls_ff_cold`), and the driver bench 3.6045 V (3.606 V when rerun on the current driver before the fix). At that instant GP was at VDD3 (3.467 V) and buf2 at 7.070 V, 140 mV above VHV. The schematic keeps buf2 within 57 mV of VHV.

Cause. buf2 is held high by its PMOS (xmp_buf2), which was 1 um wide to keep its edge from kicking GP. The kick comes at the start of the GP rise, when buf1 rises from VDD3 and couples into buf2 before the buf2 NMOS conducts. In the driver bench at ff_cold (`signoff sim signoff/kistack.toml driver --corner ff_cold`) buf2 climbed from 6.94 to 7.07 V while buf1 rose from 3.56 to 4.85 V, between 687.40 and 687.88 ns. The extracted FLS has 8.0 fF from buf1 to buf2 and only 0.42 fF from qb to buf2 (`signoff extract signoff/kistack_fls.toml kistack_fls`). qb rises at the same instant, but its share of the coupled charge is about a twelfth of buf1's. The 1 um PMOS could not carry the coupled current away.

Fix. xmp_buf2 is now 2 um wide in the schematic and the layout. The area is unchanged (16241 um2), and DRC, LVS (55 devices and 5 ports) and extraction (762.5 fF of wiring) pass (`signoff run signoff/kistack_fls.toml --only drc`, then lvs and pex). The stronger PMOS also raises buf2 sooner, which starts the rising output earlier.

The figures below come from the extracted driver and FLS with the other blocks as schematics.

| Run | Figure | Before | After |
|---|---|---|---|
| `signoff sim signoff/kistack.toml pulse --corner ff_cold` | hv_stress_pulsing (limit 3.6 V) | 3.6046 V | 3.5804 V |
| `signoff sim signoff/kistack.toml pulse --corner ss_hot` | delay_rise (limit 30 ns) | 29.73 ns | 29.13 ns |
| `signoff sim signoff/kistack.toml pulse --corner ss_hot` | hv_stress_pulsing | | 3.2525 V |
| `signoff sim signoff/kistack.toml driver --corner ff_cold` | all_hv_stress_v (limit 3.6 V) | 3.606 V | 3.5803 V |
| `signoff sim signoff/kistack.toml driver --corner ff_hot` | all_hv_stress_v | 3.5843 V | 3.5842 V |
| `signoff sim signoff/kistack.toml fls --corner ff_cold` | fls_stress (limit 3.6 V) | 3.6052 V | 3.5806 V |

The FLS's own configuration, which runs the FLS bench on the extracted FLS between schematic neighbours, gives fls_hv_stress 3.421 V at tt, 3.266 V at ss_cold and 3.560 V at ff_hot (`signoff sim signoff/kistack_fls.toml fls --corner CORNER`), against 3.449, 3.299 and 3.590 V before.

The worst device in the driver bench at ff_cold is still the last buffer NMOS (3.580 V), now level with the driver's own devices (3.572 V). At ff_hot the driver's devices set the figure.

buf2 now rises 115 mV above VHV at ff_cold and 95 mV at ff_hot (driver bench), so it is still outside the 60 mV kick budget that the schematic met. Doubling the width took only a fifth off the kick, probably because the PMOS's own gate-drain capacitance adds to the coupling from buf1. The change raised GP's excursion above VHV from 31 to 41 mV at ff_cold (driver bench, 40 mV in the pulse bench) and moved every other node of the FLS by less than 2 mV. On the drawn blocks kick_q already rose 65 mV above VDD3 at ff_cold before the change (66 mV after), so it is also outside the budget. The static 70 mV of q and qb below VDD3 and the kick gates are outside the budget by design, as the note "FLS: nodes kicked past their rails on fast edges" explains.
