# kistack

Kistack is a 6.6 Vpp ultrasonic pulser macro for IHP SG13G2. It fires a CMUT element (15 pF in parallel with 80 kOhm) at 1.25 MHz with 384 ns pulses from a 1.2 V trigger, and is the transmit channel of a transit-time flow meter. The process has no DMOS, so the output swings to twice the 3.3 V rail through sg13_hv transistors stacked three high, whose top gates are biased dynamically from the output itself. No device may see more than 3.6 V.

```
 TRIG -> sg13g2_inv x2 -> SLS 1.2->3.3 -> IN3 -+-> PCMD = IN3 and not GN -> FLS 3.3->6.6 + buffer -> GP
                                               +-> NCMD = not IN3, rise delayed by TBBM -> 4-inverter chain -> GN

   VHV - MP1(GP) - Y1 - MP2(VDD3) - Y2 - MP3(G3P) -+- OUT -- CMUT
   VSS - MN1(GN) - X1 - MN2(VDD3) - X2 - MN3(G3N) -+
```

G3N follows OUT through a compensated divider (k = 0.6) while OUT is above VDD3, and is clamped to VDD3 by MP6, gated by OUT, while OUT is below it. G3P mirrors this with k = 0.5 and the clamp MN6. The floating shifter (FLS) is a latch between VDD3 and VHV, set by level-driven three-high branches and helped through each edge by a short kick pulse. Break-before-make is done in the 3.3 V domain.

| Pin | Domain | Function |
|---|---|---|
| trig | VDDL | trigger, OUT is high while trig is high |
| out | 0 to VHV | pulser output to the CMUT |
| vddl | 1.08 to 1.32 V | logic rail |
| vdd3 | 3.135 to 3.465 V | middle rail, sources and sinks current |
| vhv | 6.27 to 6.93 V | HV rail, twice vdd3 |
| vss | 0 V | ground and substrate |

## Results

All figures come from the schematic with estimated wire loads (nothing is drawn yet), from the run `signoff run signoff/kistack.toml` of this revision. Worst means the worst of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot); rows that name a corner are taken there alone.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Pulses formed | 100 % | 100 | 100 | tt | met |
| Swing | >= 94 % | 99.8 | 99.6 | ss_hot | met |
| Rise time | <= 30 ns | 12.0 | 18.0 | ss_hot | met |
| Fall time | <= 30 ns | 6.9 | 10.8 | ss_hot | met |
| Delay, rising | <= 30 ns | 11.7 | 17.3 | ss_hot | met |
| Delay, falling | <= 30 ns | 9.7 | 15.3 | ss_hot | met |
| Width error | within 8 ns | -1.96 | -2.42 | ss_cold | met |
| Delay sigma, 30 mismatch samples | <= 1 ns | 0.033 rising, 0.024 falling | | tt | met |
| Power | <= 3.5 mW | 1.51 | | tt | met |
| hv stress, pulsing | <= 3.6 V | 3.53 | 3.77 | ff_hot | missed |
| Junction forward bias, pulsing | <= 0.3 V | 0.23 | 0.303 | ff_hot | missed |
| lv stress, pulsing | <= 1.32 V | 1.21 | 1.327 | ff_cold | missed |
| hv stress, rail ramp | <= 3.6 V | 3.40 | 3.58 | ff_cold | met |
| Junction forward bias, rail ramp | <= 0.3 V | 0.25 | 0.317 | ss_cold | missed |
| lv stress, rail ramp | <= 1.32 V | 1.20 | 1.32 | ff_cold | met |
| OUT after the ramp | <= 6 % | 0.02 | 0.04 | ff_hot | met |
| Model delay against transistors | within 10 % | | | | model not built |
| Rise time (stretch) | <= 15 ns | 12.0 | 18.0 | ss_hot | missed |
| Fall time (stretch) | <= 15 ns | 6.9 | 10.8 | ss_hot | met |
| HV current parked low, 125 C (stretch) | <= 5 uA | 1.87 | 2.62 | ff_cold | met |

The project's configuration adds rows from the design review on the driver and FLS benches (g3p_low, driver_stress, driver_junction, fls_skew, fls_high_node); of these, driver_stress misses at ff_cold and ff_hot. The rows still missed, and the parts not yet built (the model, the layout of the driver and of the FLS, the planted faults), are listed in signoff/pending with their reasons. The design review and its coverage are in doc/design_review.rst, and each design failure met so far has a note in doc/notes/.

## Use

The project needs ngspice, the IHP SG13G2 kit under `PDK_ROOT` and the `signoff` tool, which runs the benches at every corner and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Set up, then run the main job, the pulse bench at the typical corner:

    make setup
    make pulse

Run the tests of the measurement code:

    make test

`make sim BENCH=driver CORNER=ff_cold` runs one bench at one corner, and `make signoff` runs everything. The decks are not complete ngspice decks on their own: they take the rails ({vdd}, {vlogic}, {vhv}), the corner's models and temperature, and the cells (schematic or extracted) from signoff, so they run through `make sim` or `signoff sim` and not through bare ngspice.

`make layout` draws the driver and the FLS into build/gds/ with Magic. `make crossed` runs each block's bench at the crossed corners, outside the sign-off. `make schematic` reruns every bench on the schematics, and `make results` then rewrites the results tables of this file and of the datasheet from the last runs. `make kicks` and `python3 doc/plots/plot_pulse.py` (with matplotlib) redraw the plots.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: kistack_driver, kistack_fls, kistack_sls, kistack_nchain, and the top kistack_pulser |
| benches/ | ngspice decks: pulse, ramp, parked, mismatch, and the block benches driver, fls, sls, nchain |
| kistack/ | raw-file reader, edge and dead-time measurement, device stress, and the post-processing that the benches call |
| tests/ | pytest tests of kistack, with their inputs in tests/cases/ |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, plots |
