# Driver: low-domain nodes kicked past their rails

Symptom. On the schematic at the fast corners, the break-before-make gates of kistack_driver drove their own nodes well past VDD3 or VSS on every edge. The driver bench at ff_cold (`signoff sim signoff/kistack.toml driver --corner ff_cold`) showed PCMD 246 mV above VDD3 as IN3 fell, the PCMD gate's inner node 223 mV above VDD3, IND 252 mV below VSS as NCMD fell, and the driver's hv_stress_v at 3.717 V on the last delay stage. At ff_hot the same bench gave IND 275 mV below VSS and PCMD 235 mV above VDD3, and the pulse bench at ff_hot put the delay line's last stage at 3.68 V.

Cause. Each gate drove a small load with wide devices whose channel charge and overlap coupled a fast input edge into a node held by a device that was turning off. The NCMD NOR used 8 um PMOS on a 2.4 um load, and the channel of the PMOS gated by IND, on and in triode, followed NCMD down and pulled IND with it. The PCMD NOR took GN's PMOS on the VDD3 side and put IN3's inverted copy next to the output, so its channel charge landed on PCMD and on the inner node.

Fix. One rule for every low-domain node: the worst excursion past either rail stays under 60 mV at ff_cold and ff_hot. Each gate was sized for its load (NOR PMOS of 2 and 3 um, NMOS of 1 and 2 um), and every node held by an off or weak device was given a MIM load sized on the charge it receives (20 to 90 fF, 100 fF on IND). The input that switches while the other is off sits on the rail side of each series pair, so the inner node is driven whenever it is cut off from the output. A first try of the PCMD gate as a NAND with the MN1-off signal at the bottom of the NMOS pair left the inner node floating as that signal fell, 341 mV below VSS at ff_cold (junction 0.341 V, same command), so the gate is a NOR of INB and MN1_ON. With these changes the driver's own hv_stress_v is 3.558 V at ff_cold and 3.572 V at ff_hot, set by MP1 and no longer by the logic.

On the first extraction of the drawn driver the wiring of the logic added coupling and took some nodes past the rule again (INB 0.33 V above VDD3 and hv_stress_v 3.79 V at ff_hot, from `signoff run signoff/kistack_driver.toml --only spec`), because the tracks of IN and INB ran side by side across the block. The logic was then drawn in two rows that keep each gate's nets local, weakly held nodes were given a rail or a quiet track as neighbour, and the MIM loads of MN1_ON, NM and INB went to 50, 90 and 40 fF. MN1_ON reaches 60.3 mV on the drawn driver at ff_hot, at the rule, and every other node stays under it.

Worst excursion of each low-domain node past VDD3 or below VSS, in mV. The first four columns are from the schematic (`signoff sim signoff/kistack.toml driver --corner CORNER` and `signoff sim signoff/kistack.toml pulse --corner CORNER`), the last from the extracted driver (`signoff run signoff/kistack_driver.toml --only spec`):

| Node | driver, ff_cold | driver, ff_hot | pulse, ff_cold | pulse, ff_hot | drawn, driver, ff_hot |
|---|---|---|---|---|---|
| inb | 42.4 | 44.0 | 38.5 | 35.0 | 53.0 |
| sm | 52.3 | 50.0 | 52.3 | 50.0 | 56.4 |
| mn1_off | 51.5 | 47.5 | 51.5 | 47.4 | 51.3 |
| mn1_on | 35.0 | 41.6 | 30.9 | 36.1 | 60.3 |
| pm | 41.0 | 40.0 | 34.6 | 30.3 | 42.1 |
| pcmd | 29.1 | 27.0 | 24.1 | 26.5 | 27.8 |
| d1 | 8.4 | 8.4 | 7.7 | 7.2 | 29.7 |
| d2 | 10.0 | 9.8 | 9.9 | 9.7 | 49.3 |
| d3 | 4.6 | 3.7 | 4.6 | 3.7 | 34.6 |
| ind | 17.8 | 20.0 | 14.7 | 16.8 | 36.8 |
| nm | 37.2 | 38.6 | 32.0 | 30.0 | 57.2 |
| ncmd | 45.2 | 50.5 | 19.8 | 20.9 | 51.5 |
