# Driver: PMOS stack edge starts and the rise time

Symptom. On the schematic, MP3 saw 3.646 V drain to source at the start of the driver bench's first rising edge at ff_cold, and MP1 3.604 V at ff_hot as OUT fell (`signoff sim signoff/kistack.toml driver --corner ff_cold` and `--corner ff_hot`). The rise time at ss_hot was 17.9 ns against the 15 ns stretch row (`signoff sim signoff/kistack.toml pulse --corner ss_hot`).

Cause. At the start of the rising edge, Y2 sits at G3P plus the VSG that MP3 needs for the edge current, while OUT is still near 0 V. G3P rested at half of VDD3, and MP3's own gate capacitance lifts it by about 0.36 V as Y2 jumps, so MP3's edge start is about (1 - k) VDD3 plus its VSG plus that kick. On the falling edge, xcy12 couples the last fall of Y2 (from VDD3 to about 2 V) into Y1 after Y1 has reached VDD3, and MN4 of 2 um let Y1 dip 0.14 V under VDD3, which lands on MP1 and on MN4's gate. The rise at ss_hot is limited by MP2, whose VSG is only Y1 - VDD3, about 2 V with Y1 near 5.2 V, and by MP1's current.

Fix. The G3P divider went to k = 0.6 (80 and 120 kOhm, as on G3N), so G3P rests at 0.4 VDD3, and MP3 fell to 3.465 V at ff_cold. xcy12 went from 0.5 to 0.3 pF and MN4 from 2 to 4 um, which put MP1 at 3.564 V at ff_hot. MP2's edge start stays at 3.48 V at ff_cold. These runs and the ones below include the estimate of MP3's N-well on Y2.

Attempts at the rise-time stretch row at ss_hot, each with the driver bench at ff_cold and ff_hot for the stress rows:

1. MP2 and MP3 from 240 to 340 um, xcy12 resized with them to 0.42 pF. Rise 17.06 ns at ss_hot, missed, and MP1 rose to 3.611 V at ff_hot, because the larger xcy12 coupled more of Y2's fall into Y1.
2. As 1, with MP1 from 60 to 80 um and xcy12 back at 0.3 pF. Rise 13.48 ns at ss_hot, met. MP1 3.556 V at ff_cold and 3.574 V at ff_hot, MP2 3.478 V and MP3 3.466 V at ff_cold.

The second attempt is the design. Its rising edge at ff_cold is 6.0 ns, so the peak OUT current, and with it the rail currents that the layout must carry, grew with it. As drawn, MN1 and MP1 have 16 and 32 fingers of 2.5 um, and the schematic then gives a rise of 12.99 ns at ss_hot, MP1 at 3.558 V at ff_cold and 3.572 V at ff_hot, and MP3 at 3.462 V at ff_cold (`signoff sim signoff/kistack.toml pulse --corner ss_hot`, `signoff sim signoff/kistack.toml driver --corner ff_cold` and `--corner ff_hot`).
