# Driver: low-domain nodes kicked past their rails

Symptom. On the schematic at the fast corners, the break-before-make gates of kistack_driver drove their own nodes well past VDD3 or VSS on every edge. The driver bench at ff_cold (`signoff sim signoff/kistack.toml driver --corner ff_cold`) showed PCMD 246 mV above VDD3 as IN3 fell, the PCMD gate's inner node 223 mV above VDD3, IND 252 mV below VSS as NCMD fell, and the driver's hv_stress_v at 3.717 V on the last delay stage. At ff_hot the same bench gave IND 275 mV below VSS and PCMD 235 mV above VDD3, and the pulse bench at ff_hot put the delay line's last stage at 3.68 V.

Cause. Each gate drove a small load with wide devices whose channel charge and overlap coupled a fast input edge into a node held by a device that was turning off. The NCMD NOR used 8 um PMOS on a 2.4 um load, and the channel of the PMOS gated by IND, on and in triode, followed NCMD down and pulled IND with it. The PCMD NOR took GN's PMOS on the VDD3 side and put IN3's inverted copy next to the output, so its channel charge landed on PCMD and on the inner node.

Fix. One rule for every low-domain node: the worst excursion past either rail stays under 60 mV at ff_cold and ff_hot. Each gate was sized for its load (NOR PMOS of 2 and 3 um, NMOS of 1 and 2 um), and every node held by an off or weak device was given a MIM load sized on the charge it receives (20 to 40 fF, 100 fF on IND). The input that switches while the other is off sits on the rail side of each series pair, so the inner node is driven whenever it is cut off from the output. A first try of the PCMD gate as a NAND with the MN1-off signal at the bottom of the NMOS pair left the inner node floating as that signal fell, 341 mV below VSS at ff_cold (junction 0.341 V, same command), so the gate is a NOR of INB and MN1_ON. With these changes the driver's own hv_stress_v is 3.556 V at ff_cold and 3.574 V at ff_hot, set by MP1 and no longer by the logic.

Worst excursion of each low-domain node past VDD3 or below VSS, in mV, from the schematic (`signoff sim signoff/kistack.toml driver --corner CORNER` and `signoff sim signoff/kistack.toml pulse --corner CORNER`):

| Node | driver, ff_cold | driver, ff_hot | pulse, ff_cold | pulse, ff_hot |
|---|---|---|---|---|
| inb | 49.6 | 50.3 | 51.7 | 46.7 |
| sm | 51.4 | 49.5 | 51.4 | 49.5 |
| mn1_off | 50.9 | 47.6 | 50.8 | 47.7 |
| mn1_on | 38.5 | 45.9 | 33.6 | 39.6 |
| pm | 46.7 | 45.8 | 40.0 | 36.1 |
| pcmd | 31.1 | 32.4 | 28.8 | 31.7 |
| d1 | 8.4 | 8.4 | 8.5 | 7.9 |
| d2 | 10.1 | 9.8 | 10.0 | 9.7 |
| d3 | 4.7 | 3.5 | 4.6 | 3.7 |
| ind | 24.0 | 27.1 | 19.7 | 22.6 |
| nm | 57.8 | 59.8 | 55.2 | 51.0 |
| ncmd | 44.7 | 49.9 | 22.8 | 24.1 |
