# FLS10: latch left with MP1 on after short PCMD pulses

Symptom. The FLS bench ends with short PCMD pulses, alone (0.2 to 10 ns at PCMD, depending on the corner) and 2 ns after a normal pulse (0.5 to 8 ns), and checks 90 to 110 ns after each that GP is back at VHV10 (short_state_errors). The first working cut failed 5 of the 12 checks at tt and 8 at ff_cold (runs r02_tt and r02_ff_cold). From a 1.8 ns PCMD pulse on, the rising flip set the latch and the falling flip did not clear it, so GP stayed at VHV with PCMD low.

Causes and fixes. Each of the following was found in turn on the same bench.

| Run | Errors | Cause | Change |
|---|---|---|---|
| r02 | 5 at tt, 8 at ff_cold | kick_q returned through a 0.5 um NAND PMOS, and its kick gate was still 1.3 V below VHV10 when the falling flip began (tt, 8307 ns), so the q kick PMOS held q up against it | NAND and inverter PMOS that end a kick made 2 um |
| r03 | 5 at tt, 6 at ff_cold | of two kicks of equal length the falling one lost, because the nor output that starts it rises later and narrower than the nand output | qb kick PMOS 6 um against 4 um on q |
| r04 | 0 at tt and ss_hot, 6 at ff_cold, 3 at ff_hot | at the fast corners the clearing window was still shorter than the setting one | nor input moved from dly4 to dly6, two stages later |
| r10 | 0 at tt, 1 at ff_hot | a 1.45 ns PCMD pulse was mostly swallowed by the delay line (dly6 fell only to 0.96 V), so the clearing pull was weak while the setting kick had fired in full | delay stages made fast on the edges that follow a rising PCMD and slow on the others, so a short pulse is stretched on its way to dly6 |

The setting kick and the clearing pull are taken from one node, dly1, through a nand and a nor, so the two can never be active together, whatever the input. With the stretched delay line the clearing window is never shorter than the setting one, so the latch ends with GP at VHV10 after any pulse.

Results. On the final circuit every check passes at every corner (bench with a stand-in PCMD gate and MP1, before it was joined to the 10 V driver). The worst device stress before the short pulses (ramp, holds and three normal pulses) and over the whole run are given below.

| Corner | short_state_errors | PCMD pulses reached | hv stress before 7.9 us | hv stress, whole run |
|---|---|---|---|---|
| tt | 0 | 0.58 to 8.88 ns | 3.382 V | 3.467 V |
| ss_cold | 0 | 0.48 to 8.83 ns | 3.214 V | 3.282 V |
| ss_hot | 0 | 0.84 to 7.63 ns | 3.211 V | 3.327 V |
| ff_cold | 0 | 0.77 to 9.82 ns | 3.554 V | 3.610 V |
| ff_hot | 0 | 0.24 to 8.45 ns | 3.579 V | 3.660 V |

The fast corners still miss the 3.6 V limit in the short-pulse sequence. The worst device is the q kick PMOS, gate to drain: its gate is left up to 158 mV above VHV10 after a kick at ff_hot (the restore resistor and the rise of q add charge during the kick), and q is then cleared within a few nanoseconds and pulled up to 136 mV below VHV by the pulsed pull and the charge taken by the level resistor. A 1.5 MOhm restore resistor with 4 um clamps was tried (runs r12_ff_cold and r12_ff_hot). It let the latch wake with MP1 on at ff_hot, because the kick gates then lag VHV10 in the ramp, and raised the latch PMOS to 3.748 V at ff_cold, so it was not kept.
