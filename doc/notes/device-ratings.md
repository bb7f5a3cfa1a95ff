# Device ratings: junction reverse bias and MIM voltage

Besides the gate and channel limits, every junction's reverse bias and every MIM capacitor's voltage is held against a breakdown figure. kistack.stress reports each as a percentage of its own junction's or capacitor's breakdown (junction_reverse_pct and mim_voltage_pct), with the device, the terminal pair and the instant of the worst, and the project rows allow at most 90 % on the pulse, ramp, parked and short-pulse benches at every corner.

## Ratings

The figures come from the SG13G2 Process Specification, Rev. 1.2 wherever it gives one. It gives none for an N-well to the substrate or for an isolated p-well, so the kit's diode models (isolbox) stand in there, at their lowest over -40 to 125 C.

| Junction | Devices and terminals | Rating | Source of the rating | Kit model figure |
|---|---|---|---|---|
| n+ to p-well, hv | sg13_hv_nmos d and s to b | 12 V | Process Specification, section 2.4 (BVNPWhv) | hv MOS junction model: vbrbot, vbrsti and vbrgat 10 V, pbr 4. dantenna: bv 11.64 V at 27 C, tcv 1e-3 |
| n+ to p-well, lv | sg13_lv_nmos d and s to b | 12 V | Process Specification, section 2.1 (BVNPW) | dantenna, as above |
| p+ to N-well, hv | sg13_hv_pmos d and s to b | 12 V | Process Specification, section 2.5 (BVPNWhv) | hv MOS junction model as above. dpantenna: bv 12.14 V at 27 C |
| p+ to N-well, lv | sg13_lv_pmos d and s to b | 12 V | Process Specification, section 2.2 (BVPNW) | dpantenna, as above |
| N-well to substrate | b of every PMOS to the substrate (node 0), isolbox nwell to bn | 12.7 V | the kit's diode models (isolbox), N-well edge at -40 C | 13.54 V at 27 C (area 94.7 V) |
| isolated p-well to N-well | isolbox isosub to nwell | 9.25 V | the kit's diode models (isolbox), inner junction at -40 C | 9.7 V at 27 C, tcv -7e-4 |
| MIM capacitor | cap_cmim plus to minus, either polarity | 15 V | Process Specification, section 2.12 (BVMIM, minimum) | none |

The specification lists each junction breakdown as a target of 12 V with no minimum, measured at a current density of 1 mA/cm2 on a source or drain diode surrounded by STI (Attachment A, A.f3). BVMIM is a minimum of 15 V with a target of 23 V, measured with the bottom plate at 0 V and 1 pA/um2 forced into the top plate (Attachment A, A.y). The isolated NMOS sections (2.3 and 2.6) give no breakdown of the isolation.

The isolbox halves (dpwdnw for the inner junction, ddnwpsub for the edge) take the same ratings as the isolbox. dantenna and dpantenna take the n+ and p+ ratings. rhigh lies on field oxide and cap_cmim has no junction, so neither is counted in junction_reverse_pct. The isolbox's two junctions also count in junction_forward_v.

## Isolbox breakdown over temperature

A dc sweep of a 10 um by 10 um isolbox from 0 to 20 V in 1 mV steps is run in ngspice on one thread, once for each junction at each temperature (`option temp` set to -40, 27 and 125 C in turn), by `make ratings` (benches/isolbox_breakdown.sp). The diode models have no process corners. The inner junction is swept with the substrate tied to the N-well, and the edge with the p-well tied to the N-well. Breakdown is taken where the reverse current reaches 1 nA, which is the specification's 1 mA/cm2 over the isolbox's area. The knee is sharp: the same sweep read at 1 uA, run once while the ratings were chosen, moves it by less than 0.13 V. The 1 nA figures below were run again by `make ratings` on the sources of revision 6aa4315 and agree to 1 mV.

| Junction | -40 C | 27 C | 125 C |
|---|---|---|---|
| isolated p-well to N-well, at 1 nA | 9.258 V | 9.716 V | 10.386 V |
| isolated p-well to N-well, at 1 uA | 9.274 V | 9.736 V | 10.412 V |
| N-well to substrate, at 1 nA | 12.723 V | 13.361 V | 14.292 V |
| N-well to substrate, at 1 uA | 12.793 V | 13.451 V | 14.414 V |

Both junctions break down lowest at -40 C. Their ratings are these figures rounded down, 9.25 V and 12.7 V.

## Caveats

The n+ and p+ ratings are the specification's target figures, not minimums, and the kit's n+ diode model reaches 1 uA on 100 um2 at about 11.7 V at every temperature, only 0.9 V above the 90 % row. The hv MOS junction model puts its own knee at 10 V, so near 10 V of reverse bias a simulated drain already carries nanoamps to microamps of leakage before the 90 % row (10.8 V) is reached. The N-well rating of 12.7 V lies under the edge diode's bv parameter of 13.54 V, because at 1 mA/cm2 that diode breaks down at 13.36 V at 27 C and 0.64 V lower at -40 C.
