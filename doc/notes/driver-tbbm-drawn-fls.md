# Driver: falling-edge overlap with the drawn FLS

Symptom. With the pulser's rows judged on the extracted driver and FLS, MN1 turned on 0.31 ns before MP1 was off on the falling edge at ff_hot (dead_fall_ns = -0.31, `signoff sim signoff/kistack.toml pulse --corner ff_hot`), against the 0.5 ns minimum of the dead_fall row.

Cause. TBBM was sized against the schematic FLS, which left 2.35 ns of falling dead time at ff_hot. The drawn FLS takes about 3 ns longer from PCMD to GP, and that time comes straight out of the TBBM margin.

Fix. The two MIM loads of the delay line (XCD1, XCD3) went from 180 to 260 fF (13.2 um square). The delay line is drawn in its own row, so only that row grew, and the block now measures 35,597 um2. The pulse figures below come from the extracted driver and FLS (`signoff sim signoff/kistack.toml pulse --corner CORNER`), the last column from the driver bench on the same blocks (`signoff sim signoff/kistack.toml driver --corner CORNER`):

| Corner | dead_fall_ns | delay_fall_ns | width_error_ns | driver, dead_fall_ns |
|---|---|---|---|---|
| ss_hot, 180 fF | 2.03 | 23.38 | -7.92 | |
| ss_hot | 4.83 | 25.94 | -5.41 | 4.66 |
| ff_hot, 180 fF | | | | -0.41 |
| ff_hot | 1.24 | 16.09 | -4.59 | 1.13 |
| ff_cold | 1.41 | 10.54 | -2.99 | 1.34 |
| tt | | | | 2.43 |
| ss_cold | | | | 3.85 |

The longer TBBM delays only the falling edge, so the width error at ss_hot moved 2.5 ns away from its -8 ns limit, and the falling delay stays 4 ns under its 30 ns limit there. No low-domain node of the driver passes 60 mV at ff_cold (SM 58.6 mV is the worst), and the delay line's nodes stay under 40 mV at ff_hot.
