Delay and power budgets
=======================

Each edge of the pulser is budgeted along its own path. The rising edge passes the trigger inverters, the SLS, the chain turning GN off, the PCMD gate, the floating shifter and its buffer, and the PMOS stack. The falling edge passes the trigger inverters, the SLS, TBBM, the chain turning GN on, and the NMOS stack. The budgets are design targets for the blocks. Only the figures in the Limit column are rows of the specification, and several block rows of the project take their bound from the worst-corner column (sls_delay_rise and sls_delay_fall from the inverter and SLS, nchain_delay_rise and nchain_delay_fall from the chain and PCMD gate).

6.6 V pulser
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Typical
     - Worst corner
     - Limit
   * - inverter and SLS
     - 1.6 ns
     - 5.3 ns
     -
   * - chain and PCMD gate
     - 1 ns
     - 2 ns
     -
   * - FLS and buffer
     - 3 ns
     - 6 ns
     -
   * - TBBM
     - 4 ns
     - 7 ns
     -
   * - stack, gate to OUT 50 %
     - 4 ns
     - 9 ns
     -
   * - delay, rising
     - 10 ns
     - 22 ns
     - 30 ns
   * - delay, falling
     - 10 ns
     - 23 ns
     - 30 ns
   * - width error (dead time and stack asymmetry)
     - 2 ns
     - 5 ns
     - 8 ns
   * - rise and fall, 10 to 90 %
     - 10 ns
     - 15 ns
     - 30 ns
   * - swing
     - 99 %
     - 98 %
     - 94 %
   * - device stress
     -
     - 3.5 V
     - 3.6 V

The power budget at tt, 6.6 V and 48 % duty is 1.85 mW against the limit of 3.5 mW: CMUT capacitance (C V^2 f) 0.82 mW, CMUT resistance 0.26 mW, stack and middle-node charge 0.1 mW, gate drive 0.05 mW, driver dividers 0.16 mW, FLS branch and dividers 0.35 mW, SLS and shoot-through 0.1 mW. The dividers return current into VDD3 while OUT is high, so VDD3 must sink as well as source.

10 V pulser
-----------

The rising delay of the 10 V pulser is budgeted to 20.5 ns at ss_hot on the schematic with wire estimates, so that the wiring of the drawn driver and FLS10 has 5 ns before the 30 ns limit. The 6.6 V pulser lost 7.4 ns of rising delay to its wiring (21.7 ns on the schematic against 29.1 ns extracted at ss_hot), most of it in the MN1-off detector and the FLS latch and its input net, so the 10 V pulser has a faster detector and PCMD gate and a floating path that starts earlier.

.. list-table::
   :header-rows: 1

   * - Item
     - Typical
     - ss_hot
     - Limit
   * - inverter and SLS
     - 2.5 ns
     - 4.5 ns
     -
   * - chain to GN low, detector and PCMD gate
     - 2.5 ns
     - 4 ns
     -
   * - FLS10 and buffer
     - 3.5 ns
     - 6 ns
     -
   * - stack, gate to OUT 50 % (4.95 V)
     - 3.5 ns
     - 6 ns
     -
   * - delay, rising, schematic
     - 12 ns
     - 20.5 ns
     -
   * - wiring of the drawn driver and FLS10
     - 2.5 ns
     - 5 ns
     -
   * - delay, rising, extracted
     - 14.5 ns
     - 25.5 ns
     - 30 ns
   * - rise and fall, 10 to 90 %
     - 9 ns
     - 15 ns
     - 30 ns (stretch 15 ns)

The power budget at tt, 9.9 V and 48 % duty is about 3.4 mW against the limit of 3.5 mW, which makes power the binding row of the 10 V pulser.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget
   * - CMUT capacitance
     - 1.84 mW
   * - CMUT resistance
     - 0.59 mW
   * - stack and middle-node charge
     - 0.25 mW
   * - tap capacitors
     - 0.22 mW
   * - gate drive
     - 0.1 mW
   * - dividers
     - 0.15 mW
   * - FLS10 holding branches, pulsed pull-downs and dividers
     - 0.1 mW
   * - SLS and logic
     - 0.1 mW
   * - dead-time pre-charge of OUT through the helpers
     - 0.05 mW

The smallest levers on power are the divider resistance and the tap capacitance. The CMUT's own C V^2 f is the large one, and a multi-level mode that steps OUT through VDD3 and VHV on each edge would divide it by three. That mode is not part of this design.
