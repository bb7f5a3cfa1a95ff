# Trigger phases: kit inverter outputs kicked past VDDL

Symptom. The lv stress row read 1.327 V at ff_cold and 1.324 V at ff_hot in the pulse bench, on the NMOS of the second trigger inverter, drain to source, that is on a above VDDL (`signoff sim signoff/kistack.toml pulse --corner ff_hot`, schematic). VDDL is 1.32 V at both corners, the limit itself, so the row has no static margin and any kick above the rail misses it.

Cause. Each kit inverter output rests at VDDL through its conducting PMOS. When the inverter's input starts to rise, the edge couples through the inverter's own gate-drain capacitance and lifts the output above VDDL until the PMOS returns the coupled charge. a is kicked by the edge of ab, and ab by the trigger edge itself. The kick is the coupled current times the PMOS resistance, and a load capacitor divides it down only as far as the node's time constant approaches the input edge time. The SLS input gate (about 25 fF) was the only load.

Attempt 1. MIM loads of 50 fF on a and on ab. The pulse bench read 1.3231 V at ff_cold (a kicked 3.1 mV by the rise of ab, ab 2.4 mV by the trigger) and 1.3219 V at ff_hot (ab 1.9 mV by the trigger), from `signoff sim signoff/kistack.toml pulse --corner ff_cold` and `--corner ff_hot`, schematic. These loads are in the pulser.

Attempt 2. MIM loads of 100 fF on a and on ab. The pulse bench read 1.3220 V at ff_cold, with a and ab each kicked 2.0 mV, from `signoff sim signoff/kistack.toml pulse --corner ff_cold`, schematic. It was not run at ff_hot. The rising delay at ff_cold grew by 0.23 ns against the same circuit with 50 fF, and the slower a and ab edges come out of the budget of the inverter and SLS, whose rising delay is already 4.43 ns of 5.3 ns at ss_hot with 50 fF (`signoff sim signoff/kistack.toml sls --corner ss_hot`, schematic). The loads went back to 50 fF, because 1 mV does not change the row's outcome.

Attempt 3. MIM loads of 200 fF on a and on ab (11.5 um square). The pulse bench read 1.3214 V at ff_cold and 1.3209 V at ff_hot, both now on the first inverter's output ab (NMOS drain to source at the trigger's rise), from `signoff sim signoff/kistack.toml pulse --corner ff_cold --out build/lv3/ff_cold` and the same at ff_hot, schematic. The rising delay at ff_cold grew from 9.06 to 9.85 ns. Four times the load took 1.7 mV off the peak at ff_cold, so the loads went back to 50 fF.

Analysis. What remains is the kick of ab by the trigger edge through the first inverter. That edge comes from outside the macro, through the source impedance of the logic driver, and a real edge through a non-zero gate-drain capacitance into a node held by a finite resistance always leaves a positive peak. More capacitance on ab shrinks it only slowly once the node's time constant passes the edge time, and it slows every trigger edge into the SLS. No load brings the peak to exactly VDDL, and at ff_cold and ff_hot VDDL is the limit, so the row stays missed. Its best figures are 1.3214 V at ff_cold and 1.3209 V at ff_hot (attempt 3), and the design as it stands reads 1.3231 V at ff_cold and 1.3219 V at ff_hot.
