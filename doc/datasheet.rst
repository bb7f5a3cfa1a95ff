Kistack pulser
==============

Kistack is a unipolar 6.6 Vpp pulser macro for IHP SG13G2 that drives a CMUT element from a 1.2 V trigger. It is built from sg13_hv and sg13_lv transistors only. The output stage stacks three sg13_hv devices on each side, with the middle gates at VDD3 and the top gates biased from the output through compensated dividers, so that no device sees more than 3.6 V while OUT swings between VSS and VHV (twice VDD3), in normal pulsing at the five corners of the rows. The cases that put more on some devices, among them a crossing of those corners that the specification's ranges allow, are named under Operating conditions, Power-up and parked current and Rows at every corner. OUT is high while the trigger is high.

.. image:: plots/blocks.png

The trigger is buffered by two sg13g2_inv_1 inverters on VDDL (xinv1 and xinv2), whose outputs ab and a drive the static 1.2-to-3.3 V shifter kistack_sls. Its output IN3 enters kistack_driver, which contains the two stacks, their gate-bias networks and the break-before-make logic in the 3.3 V domain. The PCMD gate passes IN3 only once GN has fallen below the threshold of MN1, so the PMOS stack is never commanded on while MN1 conducts. PCMD drives the floating 3.3-to-6.6 V shifter kistack_fls, a latch between VDD3 and VHV with a tapered buffer, whose output GP drives MP1. The NCMD gate follows the fall of IN3 only after the TBBM delay line, which is built from the same hv devices and MIM loads as the floating path, so the NMOS stack waits for the PMOS stack to turn off. NCMD drives the four-inverter chain kistack_nchain, whose output GN drives MN1.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Range
     - Function
   * - trig
     - input
     - VDDL
     - 0 to VDDL
     - trigger, one sg13g2_inv_1 input; OUT is driven to VHV while trig is high and to VSS while it is low
   * - out
     - output
     - VHV
     - 0 to VHV
     - pulser output to the CMUT
   * - vddl
     - supply
     - VDDL
     - 1.08 to 1.32 V
     - logic rail of the two trigger inverters
   * - vdd3
     - supply
     - VDD3
     - 3.135 to 3.465 V
     - 3.3 V rail and middle rail of the stacks
   * - vhv
     - supply
     - VHV
     - 6.27 to 6.93 V
     - HV rail, held at twice VDD3 and never above it
   * - vss
     - ground
     - VSS
     - 0 V
     - ground and substrate

VDD3 must sink current as well as source it, because the bias dividers return current into it while OUT is high. VSS is the only ground, and every NMOS body is the substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VDD3
     - 3.135
     - 3.3
     - 3.465
     - V
   * - VHV
     - 6.27
     - 6.6
     - 6.93
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Trigger width, at 50 %
     - 
     - 384
     - 
     - ns
   * - Trigger rate
     - 
     - 1.25
     - 
     - MHz
   * - Trigger edges, 0 to 100 %
     - 
     - 1
     - 
     - ns
   * - Trigger source resistance
     - 
     - 200
     - 
     - Ohm
   * - Load capacitance, CMUT model
     - 
     - 15
     - 
     - pF
   * - Load resistance, CMUT model, in parallel
     - 
     - 80
     - 
     - kOhm

VHV must track VDD3 at twice its value, because the stacks share the rails between their devices through VDD3. VHV must not exceed twice VDD3. The rows are simulated with VHV exactly twice VDD3, and a higher VHV puts more than 3.6 V on the stack devices at the fast corners. The trigger swings between VSS and VDDL. Only the trigger width, rate, edges and load above have been simulated, so other pulse widths, rates and loads are not covered by the figures below.

Every row is judged at the five corners below. The specification's ranges also allow crossings of these, and at slow devices with the high rails and -40 C the FLS's last buffer NMOS reaches 3.602 V on the extracted driver and FLS, over the 3.6 V limit (`Crossed corners <crossed_corners.rst>`_, ``make crossed``). The slow corners take the low rails and the fast corners the high rails, and the resistors and MIM capacitors follow the process (wcs or bcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VDDL (V)
     - VDD3 (V)
     - VHV (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.2
     - 3.3
     - 6.6
     - 27
   * - ss_cold
     - ss
     - wcs
     - 1.08
     - 3.135
     - 6.27
     - -40
   * - ss_hot
     - ss
     - wcs
     - 1.08
     - 3.135
     - 6.27
     - 125
   * - ff_cold
     - ff
     - bcs
     - 1.32
     - 3.465
     - 6.93
     - -40
   * - ff_hot
     - ff
     - bcs
     - 1.32
     - 3.465
     - 6.93
     - 125

Electrical characteristics
--------------------------

The figures come from the pulse bench, which fires three trigger pulses into the CMUT model at the conditions above and reports the worst of the three, and from the ramp and parked benches described under Power-up and parked current. Delays run from the trigger at 50 % of VDDL to OUT at 50 % of VHV. The pulse width is measured at 50 % and given less the trigger width. A dead time runs from the instant one stack's bottom device is off (GN under 20 % of VDD3, or GP within 20 % of VDD3 of VHV) to the instant the other stack's bottom device turns on. The device voltages are the largest VGS, VGD or VDS of any sg13_hv device, the largest voltage across any terminal pair of any sg13_lv device, and the largest forward bias of any source, drain or well junction, over the whole run. The ratings rows give the largest reverse bias of any junction as a share of that junction's breakdown, and the largest voltage across any MIM capacitor as a share of its 15 V breakdown, each held at 90 % (the ratings and their sources are in the note on device ratings). The short-pulse bench fires trigger pulses of 1 to 40 ns, each alone and each 10 ns after a normal pulse, and holds every device to the same limits.

In the extracted group, kistack_driver and kistack_fls are simulated from their extracted layouts (capacitance only). In the schematic group every block is a schematic with estimated wire loads. The static shifter, the chain and the trigger inverters are schematics in both. The model group holds the figures of the Python model of delay, edges, width error, energy and jitter. Its jitter is an estimate from .noise of the shifters, because ngspice devices make no noise in a transient.

.. results: begin kistack_characteristics (generated by kistack/results.py, make results; do not edit)

The extracted group is from `signoff run signoff/kistack.toml` on the sources of revision 728fcca (verdict OPEN; kistack_driver, kistack_fls from the extracted layout, kistack_sls, kistack_nchain from the schematic). The schematic group is from `signoff sim signoff/kistack.toml ... --schematic` on the same sources. The model group is from the model bench of the same sign-off run.

Min and max are over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and typ is the tt figure. A row run at tt alone has no min or max.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Limit
     - Schematic min
     - typ
     - max
     - Extracted min
     - typ
     - max
     - Model min
     - typ
     - max
   * - Trigger to output delay, rising edge
     - ns
     - <= 30 ns
     - 9.39
     - 13.8
     - 21.7
     - 12.5
     - 18.5
     - 29.1
     - 12.1
     - 17.9
     - 28.2
   * - Trigger to output delay, falling edge
     - ns
     - <= 30 ns
     - 8.68
     - 13.2
     - 21.6
     - 10.1
     - 15.3
     - 25
     - 9.98
     - 15.1
     - 24.6
   * - Rise time, 10 to 90 %
     - ns
     - <= 30 ns
     - 6.04
     - 8.6
     - 13
     - 6.15
     - 8.76
     - 13.2
     - 6.16
     - 8.78
     - 13.2
   * - Fall time, 90 to 10 %
     - ns
     - <= 30 ns
     - 4.97
     - 7.26
     - 11.5
     - 5.04
     - 7.35
     - 11.6
     - 5.04
     - 7.34
     - 11.6
   * - Pulse width less trigger width
     - ns
     - -8 to 8 ns
     - -0.733
     - -0.588
     - -0.0231
     - -4.12
     - -3.13
     - -2.38
     - -3.62
     - -2.79
     - -2.14
   * - Output swing, share of the HV rail
     - %
     - >= 94 %
     - 99.6
     - 99.7
     - 99.8
     - 99.6
     - 99.7
     - 99.8
     - 
     - 
     - 
   * - Average power, pulsing continuously
     - mW
     - <= 3.5 mW
     - 
     - 1.59
     - 
     - 
     - 1.62
     - 
     - 
     - 
     - 
   * - Energy per pulse
     - nJ
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 1.09
     - 1.3
     - 1.59
   * - Delay jitter, rising edge (estimate from .noise)
     - ps
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 0.218
     - 0.328
     - 0.511
   * - Delay jitter, falling edge (estimate from .noise)
     - ps
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 0.0838
     - 0.107
     - 0.135
   * - Model delay less extracted delay
     - %
     - -10 to 10 %
     - 
     - 
     - 
     - 
     - 
     - 
     - -3.23
     - -3.08
     - -3.01
   * - Dead time, MN1 off to MP1 on
     - ns
     - >= 0.5 ns
     - 3.07
     - 4.53
     - 7
     - 5.78
     - 8.65
     - 13.7
     - 
     - 
     - 
   * - Dead time, MP1 off to MN1 on
     - ns
     - >= 0.5 ns
     - 2.43
     - 4.11
     - 7.4
     - 1.9
     - 3.24
     - 5.9
     - 
     - 
     - 
   * - HV rail current, output parked low, 125 C
     - uA
     - <= 5 uA
     - 1.43
     - 1.88
     - 2.63
     - 1.45
     - 1.91
     - 2.67
     - 
     - 
     - 
   * - Largest sg13_hv device voltage, pulsing
     - V
     - <= 3.6 V
     - 3.21
     - 3.38
     - 3.55
     - 3.25
     - 3.42
     - 3.59
     - 
     - 
     - 
   * - Largest junction forward bias, pulsing
     - V
     - <= 0.3 V
     - 0.062
     - 0.0715
     - 0.0786
     - 0.0952
     - 0.121
     - 0.131
     - 
     - 
     - 
   * - Largest sg13_lv device voltage, pulsing
     - V
     - <= 1.32 V
     - 1.08
     - 1.2
     - 1.323
     - 1.08
     - 1.2
     - 1.323
     - 
     - 
     - 
   * - Largest sg13_hv device voltage, rail ramp
     - V
     - <= 3.6 V
     - 3.19
     - 3.36
     - 3.53
     - 3.19
     - 3.36
     - 3.53
     - 
     - 
     - 
   * - Largest junction forward bias, rail ramp
     - V
     - <= 0.3 V
     - 0.0695
     - 0.0848
     - 0.0943
     - 0.0326
     - 0.0412
     - 0.0448
     - 
     - 
     - 
   * - Largest sg13_lv device voltage, rail ramp
     - V
     - <= 1.32 V
     - 1.08
     - 1.2
     - 1.32
     - 1.08
     - 1.2
     - 1.32
     - 
     - 
     - 
   * - Output after the rail ramp, share of the HV rail
     - %
     - <= 6 %
     - 0.0378
     - 0.0655
     - 0.138
     - 0.0378
     - 0.0655
     - 0.138
     - 
     - 
     - 
   * - Largest junction reverse bias, pulsing, share of its breakdown
     - %
     - <= 90 %
     - 52.8
     - 55.6
     - 58.3
     - 53.2
     - 56
     - 58.7
     - 
     - 
     - 
   * - Largest MIM voltage, pulsing, share of its breakdown
     - %
     - <= 90 %
     - 26.5
     - 28.6
     - 31.2
     - 28.2
     - 30.6
     - 33.8
     - 
     - 
     - 
   * - Largest junction reverse bias, rail ramp, share of its breakdown
     - %
     - <= 90 %
     - 52.3
     - 55
     - 57.8
     - 52.3
     - 55
     - 57.8
     - 
     - 
     - 
   * - Largest MIM voltage, rail ramp, share of its breakdown
     - %
     - <= 90 %
     - 20.9
     - 22
     - 23.1
     - 20.9
     - 22
     - 23.1
     - 
     - 
     - 
   * - Largest junction reverse bias, output parked low, share of its breakdown
     - %
     - <= 90 %
     - 52.2
     - 55
     - 57.8
     - 52.2
     - 55.2
     - 57.8
     - 
     - 
     - 
   * - Largest MIM voltage, output parked low, share of its breakdown
     - %
     - <= 90 %
     - 21.1
     - 22.2
     - 23.3
     - 21.1
     - 22.3
     - 23.3
     - 
     - 
     - 
   * - Largest sg13_hv device voltage, short trigger pulses
     - V
     - <= 3.6 V
     - 3.34
     - 3.57
     - 3.86
     - 3.44
     - 3.66
     - 4
     - 
     - 
     - 
   * - Largest junction forward bias, short trigger pulses
     - V
     - <= 0.3 V
     - 0.0795
     - 0.124
     - 0.408
     - 0.255
     - 0.255
     - 0.372
     - 
     - 
     - 

.. results: end kistack_characteristics

Power-up and parked current
---------------------------

The macro powers up with the trigger low. In the ramp bench VDDL is already at its level, and VDD3 and VHV rise together from zero over 1 us (from 100 ns to 1.1 us), after which the run continues to 3.1 us. The device voltages and junction forward bias are held to the same limits through the ramp as while pulsing, and OUT must settle low, which is judged from the mean of OUT over the last 100 ns as a share of VHV (at most 6 %). The three rail-ramp rows and the output after the ramp are given in the table above. Only this power-up is covered. A power-down of VDD3 and VHV forward-biases junctions beyond 0.3 V, and in the 10 V pulser leaves more than 3.6 V on an FLS10 cascode while the rails are off. A power-up soon after a power-down starts from that state, and a power-up as fast as 20 ns puts more than 3.6 V on an FLS cascode. Other sequences, such as VDDL rising after VDD3, have not been simulated.

With the trigger held low, the output is parked low and VHV carries only static current. The parked bench holds this state for 4 us at each corner's process and rails at 125 C, and takes the mean VHV current over the second half of the run. This is a stretch row of 5 uA, and its figure is the parked current row of the table above. The same bench also runs at each corner's own temperature for the ratings rows, and gives the current of every rail in each run. VDD3 carries most of the parked draw, through the FLS level branch that is always on and the top-gate dividers' upper arms held by their clamps. No standby mode cuts it.

.. results: begin kistack_parked (generated by kistack/results.py, make results; do not edit)

From the parked bench of `signoff run signoff/kistack.toml` on the sources of revision 728fcca, the mean over the second half of the 4 us run. A negative current flows back into its rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - VHV (uA)
     - VDD3 (uA)
     - VDDL (uA)
   * - tt
     - 1.52
     - 126
     - 0.000114
   * - tt, 125 C
     - 1.91
     - 116
     - 0.00406
   * - ss_cold
     - 0.996
     - 117
     - 1.09e-05
   * - ss_cold, 125 C
     - 1.45
     - 91.1
     - 0.00057
   * - ss_hot
     - 1.45
     - 91.1
     - 0.00057
   * - ss_hot, 125 C
     - 1.45
     - 91.1
     - 0.00057
   * - ff_cold
     - 1.83
     - 188
     - 0.000182
   * - ff_cold, 125 C
     - 2.67
     - 153
     - 0.022
   * - ff_hot
     - 2.67
     - 153
     - 0.022
   * - ff_hot, 125 C
     - 2.67
     - 153
     - 0.022

.. results: end kistack_parked

Timing model
------------

The delay of each block is budgeted along the edge's path, and the power line by line, in `Delay and power budgets <budgets.rst>`_, for both pulsers.

The model (kistack/model.py) predicts the delays at a corner and a load that no bench has run. Each edge is the sum of the delays along its own path, each from 50 % of one node to 50 % of the next, so the terms add up:

.. list-table::
   :header-rows: 1

   * - Edge
     - Terms, in order
   * - OUT rising
     - trigger inverters and SLS (trig to IN3), NCMD gate (IN3 to NCMD), chain (NCMD to GN falling), MN1-off detector and PCMD gate (GN to PCMD), FLS and buffer (PCMD to GP), PMOS stack (GP to OUT)
   * - OUT falling
     - trigger inverters and SLS, TBBM (IN3 to NCMD rising), chain (NCMD to GN rising), NMOS stack (GN to OUT)

The SLS terms come from the SLS bench, the chain terms from the chain bench, and the others from the driver bench, which drives the driver with the FLS and the chain as its real loads into the CMUT. A stack term is split into the delay of its gate and ln 2 R C, where R is the stack's effective on-resistance in parallel with the CMUT's resistance, taken from the driver bench's 10 to 90 % edge into 15 pF as R = t / (ln 9 C). The edges into another load are ln 9 R C. The width error is the falling delay less the rising one. The energy per pulse is C VHV^2 for the CMUT capacitance, VHV^2 / R over the output's high time for the CMUT resistance, the bias power of the dividers and shifters over one 800 ns period, and the gate and shifter charge of one pulse, the last two from the driver and SLS benches' rail currents. The jitter is an estimate from .noise (see the time-of-flight error budget).

The model bench runs these benches and the whole pulser at each corner through the sign-off's models and cells, so the driver and the FLS are their extracted layouts, and prints each term (as term_NAME), the model's figures and delay_error_pct, the model's delay less the pulser's over both edges and all three pulses. That row must stay within 10 %. Its figures at each corner are in the model group of the table above.

Time-of-flight error budget
---------------------------

The timing errors that the pulser adds to a transit-time measurement are budgeted in `Time-of-flight error budget <tof_budget.rst>`_.

.. results: begin tof (generated by kistack/tof.py, make tof; do not edit)

The pulser adds 0.328 / 0.107 ps rms of jitter per shot on the rising and falling edge at tt (an estimate from .noise), and its delay drifts by 46.6 / 39.4 ps/K. One channel firing in both directions cancels all but the jitter. Two channels keep a zero-flow offset of 79.7 / 77.3 ps rms, which moves by an estimated 33.2 / 32.8 ps rms from -40 to 125 C.

.. results: end tof

Layout
------

kistack_driver and kistack_fls are drawn by Magic scripts from the kit's device generators (``make layout``). Each is signed off on its own with the kit's KLayout DRC deck, LVS, capacitance extraction and its device-voltage row on the extracted netlist. The floorplans, wells, matched pairs and rail drops are given in `Layout of the output driver <layout_driver.rst>`_ and `Floating shifter layout <layout_fls.rst>`_. The 10 V pulser's driver and floating shifter, kistack10_driver and kistack10_fls, are drawn in the same way (`Layout of the 10 V output driver <layout_driver10.rst>`_, `Floating shifter layout of the 10 V pulser <layout_fls10.rst>`_). The static shifter, the chain and the trigger inverters are not drawn yet, so the macro has no outline of its own.

The outlines and pin labels below are those of the top cell of each drawn block. Only the labels of the subcircuit ports are listed. The rails and OUT of the driver are on TopMetal2 at its left edge.

.. results: begin pins (generated by doc/plots/pin_table.py, make results; do not edit)

Measured from build/gds/kistack_driver.gds and build/gds/kistack_fls.gds and build/gds/kistack10_driver.gds and build/gds/kistack10_fls.gds as judged by `signoff run signoff/kistack_driver.toml` and `signoff run signoff/kistack_fls.toml` and `signoff run signoff/kistack10_driver.toml` and `signoff run signoff/kistack10_fls.toml`, on the sources of revision 728fcca. Coordinates are in um in each cell's own frame.

.. list-table::
   :header-rows: 1

   * - Block
     - Lower left
     - Upper right
     - Width (um)
     - Height (um)
     - Area (um2)
   * - kistack_driver
     - -19.20, -1.43
     - 133.96, 230.11
     - 153.16
     - 231.54
     - 35462.7
   * - kistack_fls
     - -112.18, -11.80
     - 84.23, 70.89
     - 196.41
     - 82.69
     - 16241.1
   * - kistack10_driver
     - -23.10, -1.43
     - 333.25, 274.22
     - 356.35
     - 275.65
     - 98226.1
   * - kistack10_fls
     - -176.85, -17.00
     - 287.88, 68.71
     - 464.73
     - 85.71
     - 39832.0

.. list-table::
   :header-rows: 1

   * - Block
     - Pin
     - Layer
     - x (um)
     - y (um)
   * - kistack_driver
     - in
     - Metal4
     - 10.82
     - 102.66
   * - kistack_driver
     - pcmd
     - Metal4
     - 14.75
     - 105.66
   * - kistack_driver
     - ncmd
     - Metal4
     - 36.05
     - 145.16
   * - kistack_driver
     - gn
     - Metal4
     - 52.06
     - 26.05
   * - kistack_driver
     - gp
     - Metal4
     - 70.88
     - 27.55
   * - kistack_driver
     - out
     - TopMetal2
     - -4.00
     - 22.80
   * - kistack_driver
     - vhv
     - TopMetal2
     - -13.70
     - 59.74
   * - kistack_driver
     - vdd3
     - TopMetal2
     - -17.90
     - 83.64
   * - kistack_driver
     - vss
     - TopMetal2
     - -9.50
     - 11.40
   * - kistack_fls
     - in
     - Metal4
     - 24.69
     - 2.25
   * - kistack_fls
     - gp
     - Metal4
     - 5.24
     - 21.20
   * - kistack_fls
     - vhv
     - Metal5
     - 5.24
     - 30.40
   * - kistack_fls
     - vdd3
     - Metal4
     - 4.72
     - 25.55
   * - kistack_fls
     - vss
     - Metal4
     - 0.00
     - 0.80
   * - kistack10_driver
     - in
     - Metal4
     - 10.82
     - 231.37
   * - kistack10_driver
     - pcmd
     - Metal4
     - 14.75
     - 234.37
   * - kistack10_driver
     - ncmd
     - Metal4
     - 34.95
     - 269.76
   * - kistack10_driver
     - gn
     - Metal4
     - 3.46
     - 36.75
   * - kistack10_driver
     - gp
     - Metal4
     - 198.42
     - 38.25
   * - kistack10_driver
     - out
     - TopMetal2
     - -4.00
     - 33.50
   * - kistack10_driver
     - vhv10
     - TopMetal2
     - -13.70
     - 76.34
   * - kistack10_driver
     - vhv
     - TopMetal1
     - -17.90
     - 105.54
   * - kistack10_driver
     - vdd3
     - TopMetal1
     - -22.10
     - 108.74
   * - kistack10_driver
     - vss
     - TopMetal2
     - -9.50
     - 18.90
   * - kistack10_fls
     - in
     - Metal4
     - 0.00
     - 4.25
   * - kistack10_fls
     - gp
     - Metal4
     - -117.15
     - 24.15
   * - kistack10_fls
     - vhv10
     - Metal5
     - -109.28
     - 28.15
   * - kistack10_fls
     - vhv
     - Metal5
     - -117.15
     - 25.90
   * - kistack10_fls
     - vdd3
     - Metal4
     - 0.00
     - 17.05
   * - kistack10_fls
     - vss
     - Metal4
     - 0.00
     - 0.80

.. results: end pins

.. image:: plots/driver_layout.png
   :width: 300

.. image:: plots/fls_layout.png
   :width: 500

The plots are drawn from the built GDS by ``$PYTHON_EXE doc/plots/plot_layout.py``.

.. results: begin kistack_driver (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack_driver.toml` on the sources of revision 728fcca (verdict PASS; kistack_driver from the extracted layout): the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Largest VGS, VGD or VDS of any sg13_hv device of the drawn kistack_driver, in its own bench: gate step into the CMUT model, with the FLS and chain as its loads (driver_hv_stress)
     - 3.41
     - 3.25
     - 
     - 
     - 3.59
     - <= 3.6 V
     - met

Drawn area: kistack_driver 35462.7 um2.

.. results: end kistack_driver

.. results: begin kistack_fls (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack_fls.toml` on the sources of revision 728fcca (verdict PASS; kistack_fls from the extracted layout): the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Largest VGS, VGD or VDS of any sg13_hv device of the drawn kistack_fls, in its own bench: driven from the PCMD gate, into the gate of MP1 (fls_hv_stress)
     - 3.42
     - 3.27
     - 
     - 
     - 3.56
     - <= 3.6 V
     - met

Drawn area: kistack_fls 16241.1 um2.

.. results: end kistack_fls

Curves
------

.. image:: plots/pulse_tt.png

The plot is drawn by ``doc/plots/plot_pulse.py`` from the pulse bench at tt (``make pulse``), with kistack_driver and kistack_fls from their extracted layouts.

.. image:: plots/pulse_slow.png

The same plot at ss_hot, the slowest corner, from the pulse run of ``make curves``. Its edge window is 20 ns longer, because the rising edge there ends about 45 ns after the trigger.

.. image:: plots/delay_temperature.png

The delay from TRIG to OUT at tt over the full temperature range, from the pulse bench at -40, 0, 27, 85 and 125 C. The crosses are the model's delays from the model bench at -40, 27 and 125 C.

.. image:: plots/load.png

Delay and 10 to 90 % edges at tt against the CMUT capacitance, with the 80 kOhm kept. The lines are the model with the terms of the model bench at tt, and the markers are the pulse bench at 5, 15 and 30 pF. The model's delay stays within 10 % of the pulse bench over the range (the model errors in the table below, from ``make curves``), but its edges are ln 9 R C alone. Below about 10 pF the transistors' edges are set by the stacks' gate drive rather than by R C, and at 5 pF they are about twice the model's, so the model's edges should not be used there.

``make curves`` runs these benches and writes the plots, the tables below and build/curves/drift.csv through kistack/curves.py. The pulse bench is run at tt with exactly one condition moved by signoff's ``--at``: the temperature, one rail 50 mV below and above its typical value, or the CMUT capacitance. A rail sensitivity is the change of delay between its two runs divided by their 100 mV difference. The temperature coefficient is the slope of a straight line fitted to the five temperatures, and the deviation is the largest distance of a point from that line. The model's error at each load is taken against the pulse bench at the same load.

.. results: begin curves (generated by kistack/curves.py, make curves; do not edit)

From ``signoff sim signoff/kistack.toml pulse --corner tt`` with the ``--at`` setting named in each table (none is the plain run), with kistack_driver and kistack_fls from the extracted layout, and kistack_nchain and kistack_sls from the schematic.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Rising delay (ns)
     - Falling delay (ns)
     - Setting
   * - -40
     - 15.5
     - 12.9
     - ``temp=-40.0``
   * - 0
     - 17.2
     - 14.3
     - ``temp=0.0``
   * - 27
     - 18.5
     - 15.3
     - none
   * - 85
     - 21.2
     - 17.7
     - ``temp=85.0``
   * - 125
     - 23.2
     - 19.4
     - ``temp=125.0``

.. list-table::
   :header-rows: 1

   * - Drift of the delay
     - Rising
     - Falling
     - Settings
   * - Slope of the straight fit (ps/K)
     - 46.6
     - 39.4
     - ``temp=-40.0``, ``temp=0.0``, none, ``temp=85.0``, ``temp=125.0``
   * - Largest deviation from the fit (ps)
     - 87
     - 90.7
     - ``temp=-40.0``, ``temp=0.0``, none, ``temp=85.0``, ``temp=125.0``
   * - Sensitivity to VDDL (vlogic) (ps/mV)
     - -3.02
     - -2.42
     - ``vlogic=1.15``, ``vlogic=1.25``
   * - Sensitivity to VDD3 (vdd) (ps/mV)
     - -3.95
     - -4.51
     - ``vdd=3.25``, ``vdd=3.35``
   * - Sensitivity to VHV (vhv) (ps/mV)
     - -0.678
     - 0.26
     - ``vhv=6.55``, ``vhv=6.65``

.. list-table::
   :header-rows: 1

   * - CMUT (pF)
     - Rising delay (ns)
     - Model error, rising (%)
     - Falling delay (ns)
     - Model error, falling (%)
     - Setting
   * - 5
     - 15.7
     - 2.45
     - 13.2
     - 2.76
     - ``cmut=5p``
   * - 15
     - 18.5
     - -3.06
     - 15.3
     - -1.49
     - none
   * - 30
     - 22.7
     - -8.9
     - 18.5
     - -5.99
     - ``cmut=30p``

The model's terms and points are from the model bench (``signoff sim signoff/kistack.toml model --corner tt --at temp=-40.0``, ``signoff sim signoff/kistack.toml model --corner tt``, ``signoff sim signoff/kistack.toml model --corner tt --at temp=125.0``).

.. results: end curves

Rows at every corner
--------------------

Every row of the specification and of the project is listed below at each corner, first from the sign-off run and then from the schematic run, with its limit and status. A row that is missed and still open is marked as pending. Three rows are open in that sign-off run. The largest sg13_lv device voltage while pulsing (lv_stress_pulsing) is missed at the fast corners, where the trigger edge kicks the output of the first trigger inverter past VDDL through its own gate-drain capacitance, and the review judged it out of reach. The short-pulse bench's stress and junction rows (shortpulse_hv_stress, shortpulse_junction) are missed at tt and the fast corners, where a trigger pulse shorter than the pulser's own path leaves the PCMD gate's middle node pumped above VDD3 and the FLS kick paths overlapping. Their fix needs the drawn driver and FLS changed. The agreement of the model with the extracted transistors (model_delay) is judged in the sign-off run only, because the schematic run has no model bench.

.. results: begin kistack (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack.toml` on the sources of revision 728fcca (verdict OPEN; kistack_driver, kistack_fls from the extracted layout, kistack_sls, kistack_nchain from the schematic), and the schematic column from `signoff sim signoff/kistack.toml ... --schematic` on the same sources: the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Output pulses formed for every trigger pulse, typical (function_tt)
     - 100
     - 
     - 
     - 
     - 
     - >= 100 %
     - met
   * - Output pulses formed for every trigger pulse (function)
     - 100
     - 100
     - 100
     - 100
     - 100
     - >= 100 %
     - met
   * - Output swing, share of the HV rail (swing)
     - 99.7
     - 99.7
     - 99.6
     - 99.8
     - 99.6
     - >= 94 %
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device while pulsing (hv_stress_pulsing)
     - 3.42
     - 3.27
     - 3.25
     - 3.58
     - 3.59
     - <= 3.6 V
     - met
   * - Largest forward bias of any junction while pulsing (junction_pulsing)
     - 0.121
     - 0.131
     - 0.119
     - 0.116
     - 0.0952
     - <= 0.3 V
     - met
   * - Largest voltage across any sg13_lv device while pulsing (lv_stress_pulsing)
     - 1.2
     - 1.09
     - 1.08
     - 1.323
     - 1.322
     - <= 1.32 V
     - missed, pending
   * - Largest VGS, VGD or VDS of any sg13_hv device through the rail ramp (hv_stress_ramp)
     - 3.36
     - 3.19
     - 3.19
     - 3.53
     - 3.53
     - <= 3.6 V
     - met
   * - Largest forward bias of any junction through the rail ramp (junction_ramp)
     - 0.0412
     - 0.0448
     - 0.0385
     - 0.0424
     - 0.0326
     - <= 0.3 V
     - met
   * - Largest voltage across any sg13_lv device through the rail ramp (lv_stress_ramp)
     - 1.2
     - 1.08
     - 1.08
     - 1.32
     - 1.32
     - <= 1.32 V
     - met
   * - Output after the rail ramp, share of the HV rail (settles_low)
     - 0.0655
     - 0.0378
     - 0.102
     - 0.052
     - 0.138
     - <= 6 %
     - met
   * - Output rise time, 10 to 90 % (rise_time)
     - 8.76
     - 9.89
     - 13.2
     - 6.15
     - 8.6
     - <= 30 ns
     - met
   * - Output fall time, 90 to 10 % (fall_time)
     - 7.35
     - 6.83
     - 11.6
     - 5.04
     - 8.59
     - <= 30 ns
     - met
   * - Trigger to output delay, rising edges, 50 to 50 % (delay_rise)
     - 18.5
     - 20.2
     - 29.1
     - 12.5
     - 19.1
     - <= 30 ns
     - met
   * - Trigger to output delay, falling edges, 50 to 50 % (delay_fall)
     - 15.3
     - 17.1
     - 25
     - 10.1
     - 15.5
     - <= 30 ns
     - met
   * - Output pulse width at 50 % less trigger width (width_error)
     - -3.13
     - -3.07
     - -4.12
     - -2.38
     - -3.63
     - -8 to 8 ns
     - met
   * - Sigma of the rising-edge delay over mismatch, typical, schematic (delay_sigma_rise), tt, sigma of 30 samples: 0.0566
     - 
     - 
     - 
     - 
     - 
     - <= 1 ns
     - met
   * - Sigma of the falling-edge delay over mismatch, typical, schematic (delay_sigma_fall), tt, sigma of 30 samples: 0.0546
     - 
     - 
     - 
     - 
     - 
     - <= 1 ns
     - met
   * - Average power from all rails, pulsing continuously (power)
     - 1.62
     - 
     - 
     - 
     - 
     - <= 3.5 mW
     - met
   * - Model delay less extracted-transistor delay, both edges (model_delay)
     - -3.08
     - -3.01
     - -3.06
     - -3.02
     - -3.23
     - -10 to 10 %
     - met
   * - rise_time_stretch (rise_time_stretch)
     - 8.76
     - 9.89
     - 13.2
     - 6.15
     - 8.6
     - <= 15 ns
     - met (stretch)
   * - fall_time_stretch (fall_time_stretch)
     - 7.35
     - 6.83
     - 11.6
     - 5.04
     - 8.59
     - <= 15 ns
     - met (stretch)
   * - HV rail current with the output parked low, at 125 C (parked_hv_current), ff_cold temp=125: 2.67, ff_hot temp=125: 2.67, ss_cold temp=125: 1.45, ss_hot temp=125: 1.45, tt temp=125: 1.91
     - 
     - 
     - 
     - 
     - 
     - <= 5 uA
     - met (stretch)
   * - G3P never driven below ground by its coupling capacitor (g3p_low)
     - 1.19
     - 1.16
     - 1.16
     - 1.22
     - 1.24
     - >= 0 V
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device, driver bench with a gate step (driver, FLS and chain) (driver_stress)
     - 3.42
     - 3.27
     - 3.25
     - 3.58
     - 3.59
     - <= 3.6 V
     - met
   * - Largest junction forward bias, driver bench (driver, FLS and chain) (driver_junction)
     - 0.121
     - 0.13
     - 0.118
     - 0.115
     - 0.0951
     - <= 0.3 V
     - met
   * - Difference of the two FLS delays, PCMD to GP (fls_skew)
     - -0.164
     - -0.175
     - -0.278
     - -0.111
     - -0.163
     - -1 to 1 ns
     - met
   * - Drop of the FLS latch's high node below VHV after a 2 us hold (fls_high_node)
     - 30.5
     - 20
     - 45.3
     - 25.9
     - 60.8
     - <= 100 mV
     - met
   * - Largest VGS, VGD or VDS of any SLS device, SLS bench into the driver's input (sls_stress)
     - 3.34
     - 3.16
     - 3.17
     - 3.51
     - 3.52
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any SLS device, SLS bench (sls_junction)
     - 0.0425
     - 0.0268
     - 0.0346
     - 0.0407
     - 0.0531
     - <= 0.3 V
     - met
   * - Trigger to y, rising, through the kit inverters and the SLS; worst-corner budget of the inverter and SLS (Delay and power budgets, 6.6 V pulser) (sls_delay_rise)
     - 2.49
     - 3.71
     - 4.49
     - 1.55
     - 2.05
     - <= 5.3 ns
     - met
   * - Trigger to y, falling, through the kit inverters and the SLS; worst-corner budget of the inverter and SLS (Delay and power budgets, 6.6 V pulser) (sls_delay_fall)
     - 2.11
     - 3
     - 3.73
     - 1.35
     - 1.84
     - <= 5.3 ns
     - met
   * - Largest VGS, VGD or VDS of any chain device, chain bench into the driver's NMOS stack (nchain_stress)
     - 3.35
     - 3.19
     - 3.19
     - 3.52
     - 3.52
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any chain device, chain bench (nchain_junction)
     - 0.0496
     - 0.0595
     - 0.0551
     - 0.0534
     - 0.0518
     - <= 0.3 V
     - met
   * - NCMD to GN, rising; worst-corner budget of the chain and PCMD gate (Delay and power budgets, 6.6 V pulser) (nchain_delay_rise)
     - 1.3
     - 1.39
     - 1.95
     - 0.922
     - 1.33
     - <= 2 ns
     - met
   * - NCMD to GN, falling; worst-corner budget of the chain and PCMD gate (Delay and power budgets, 6.6 V pulser) (nchain_delay_fall)
     - 1.26
     - 1.26
     - 1.89
     - 0.897
     - 1.36
     - <= 2 ns
     - met
   * - Time from MN1 off (GN under 20 % of VDD3) to MP1 on, rising edges. The PCMD gate waits for GN under MN1's threshold, so this is an interlock; 0.5 ns is over ten times the delay sigma over mismatch (dead_rise)
     - 8.65
     - 8.51
     - 13.7
     - 5.78
     - 9.66
     - >= 0.5 ns
     - met
   * - Time from MP1 off (GP within 20 % of VDD3 of VHV) to MN1 on, falling edges. TBBM must cover the FLS and buffer at every corner; 0.5 ns is over ten times the delay sigma over mismatch, and keeps margin for the wiring of the drawn FLS (dead_fall)
     - 3.24
     - 4.59
     - 5.9
     - 1.9
     - 2.15
     - >= 0.5 ns
     - met
   * - Largest reverse bias of any junction while pulsing, share of that junction's breakdown (junction_reverse_pulsing)
     - 56
     - 53.3
     - 53.2
     - 58.7
     - 58.5
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor while pulsing, share of its 15 V breakdown (mim_voltage_pulsing)
     - 30.6
     - 28.2
     - 29.2
     - 32.5
     - 33.8
     - <= 90 %
     - met
   * - Largest reverse bias of any junction through the rail ramp, share of that junction's breakdown (junction_reverse_ramp)
     - 55
     - 52.3
     - 52.3
     - 57.8
     - 57.8
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor through the rail ramp, share of its 15 V breakdown (mim_voltage_ramp)
     - 22
     - 20.9
     - 20.9
     - 23.1
     - 23.1
     - <= 90 %
     - met
   * - Largest reverse bias of any junction with the output parked low, share of that junction's breakdown (junction_reverse_parked)
     - 55.2
     - 52.2
     - 52.2
     - 57.8
     - 57.8
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor with the output parked low, share of its 15 V breakdown (mim_voltage_parked)
     - 22.3
     - 21.1
     - 21.2
     - 23.2
     - 23.3
     - <= 90 %
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device under short trigger pulses (shortpulse_hv_stress)
     - 3.66
     - 3.44
     - 3.55
     - 3.84
     - 4
     - <= 3.6 V
     - missed, pending
   * - Largest forward bias of any junction under short trigger pulses (shortpulse_junction)
     - 0.255
     - 0.297
     - 0.258
     - 0.372
     - 0.275
     - <= 0.3 V
     - missed, pending
   * - Largest reverse bias of any junction under short trigger pulses, share of that junction's breakdown (junction_reverse_shortpulse)
     - 56
     - 53.4
     - 53.2
     - 58.7
     - 58.6
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor under short trigger pulses, share of its 15 V breakdown (mim_voltage_shortpulse)
     - 31.4
     - 28.7
     - 30.3
     - 32.6
     - 34.6
     - <= 90 %
     - met
   * - Largest VGS, VGD or VDS of any FLS device, FLS bench driven by the driver's PCMD gate into MP1 (fls_stress)
     - 3.42
     - 3.27
     - 3.25
     - 3.58
     - 3.56
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any FLS device, FLS bench (fls_junction)
     - 0.121
     - 0.131
     - 0.119
     - 0.116
     - 0.0954
     - <= 0.3 V
     - met
   * - Difference of the two FLS delays, PCMD to GP, in every one of 30 mismatch samples, typical (fls_skew_mismatch), tt sample 1: 0.0212, tt sample 10: -0.026, tt sample 11: -0.00451, tt sample 12: -0.0447, tt sample 13: -0.0475, tt sample 14: -0.0953, tt sample 15: -0.0271, tt sample 16: -0.0769, tt sample 17: -0.0648, tt sample 18: -0.0674, tt sample 19: 0.0177, tt sample 2: -0.0126, tt sample 20: -0.0509, tt sample 21: -0.00625, tt sample 22: -0.00283, tt sample 23: 0.014, tt sample 24: -0.0811, tt sample 25: -0.0583, tt sample 26: -0.00222, tt sample 27: -0.0516, tt sample 28: 0.00439, tt sample 29: -0.0618, tt sample 3: -0.0586, tt sample 30: -0.0344, tt sample 4: 0.045, tt sample 5: 0.0478, tt sample 6: -0.042, tt sample 7: -0.0371, tt sample 8: -0.0562, tt sample 9: -0.0744
     - 
     - 
     - 
     - 
     - 
     - -1 to 1 ns
     - met


From `signoff run signoff/kistack.toml` on the sources of revision 728fcca (verdict OPEN; kistack_driver, kistack_fls from the extracted layout, kistack_sls, kistack_nchain from the schematic), and the schematic column from `signoff sim signoff/kistack.toml ... --schematic` on the same sources: the schematic run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Output pulses formed for every trigger pulse, typical (function_tt)
     - 100
     - 
     - 
     - 
     - 
     - >= 100 %
     - met
   * - Output pulses formed for every trigger pulse (function)
     - 100
     - 100
     - 100
     - 100
     - 100
     - >= 100 %
     - met
   * - Output swing, share of the HV rail (swing)
     - 99.7
     - 99.7
     - 99.6
     - 99.8
     - 99.6
     - >= 94 %
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device while pulsing (hv_stress_pulsing)
     - 3.38
     - 3.21
     - 3.22
     - 3.55
     - 3.55
     - <= 3.6 V
     - met
   * - Largest forward bias of any junction while pulsing (junction_pulsing)
     - 0.0715
     - 0.0786
     - 0.0716
     - 0.068
     - 0.062
     - <= 0.3 V
     - met
   * - Largest voltage across any sg13_lv device while pulsing (lv_stress_pulsing)
     - 1.2
     - 1.09
     - 1.08
     - 1.323
     - 1.322
     - <= 1.32 V
     - missed, pending
   * - Largest VGS, VGD or VDS of any sg13_hv device through the rail ramp (hv_stress_ramp)
     - 3.36
     - 3.19
     - 3.19
     - 3.53
     - 3.53
     - <= 3.6 V
     - met
   * - Largest forward bias of any junction through the rail ramp (junction_ramp)
     - 0.0848
     - 0.088
     - 0.0729
     - 0.0943
     - 0.0695
     - <= 0.3 V
     - met
   * - Largest voltage across any sg13_lv device through the rail ramp (lv_stress_ramp)
     - 1.2
     - 1.08
     - 1.08
     - 1.32
     - 1.32
     - <= 1.32 V
     - met
   * - Output after the rail ramp, share of the HV rail (settles_low)
     - 0.0655
     - 0.0378
     - 0.102
     - 0.052
     - 0.138
     - <= 6 %
     - met
   * - Output rise time, 10 to 90 % (rise_time)
     - 8.6
     - 9.72
     - 13
     - 6.04
     - 8.43
     - <= 30 ns
     - met
   * - Output fall time, 90 to 10 % (fall_time)
     - 7.26
     - 6.73
     - 11.5
     - 4.97
     - 8.49
     - <= 30 ns
     - met
   * - Trigger to output delay, rising edges, 50 to 50 % (delay_rise)
     - 13.8
     - 15.6
     - 21.7
     - 9.39
     - 13.8
     - <= 30 ns
     - met
   * - Trigger to output delay, falling edges, 50 to 50 % (delay_fall)
     - 13.2
     - 14.9
     - 21.6
     - 8.68
     - 13.2
     - <= 30 ns
     - met
   * - Output pulse width at 50 % less trigger width (width_error)
     - -0.588
     - -0.733
     - -0.0231
     - -0.713
     - -0.591
     - -8 to 8 ns
     - met
   * - Sigma of the rising-edge delay over mismatch, typical, schematic (delay_sigma_rise), tt, sigma of 30 samples: 0.0418
     - 
     - 
     - 
     - 
     - 
     - <= 1 ns
     - met
   * - Sigma of the falling-edge delay over mismatch, typical, schematic (delay_sigma_fall), tt, sigma of 30 samples: 0.0407
     - 
     - 
     - 
     - 
     - 
     - <= 1 ns
     - met
   * - Average power from all rails, pulsing continuously (power)
     - 1.59
     - 
     - 
     - 
     - 
     - <= 3.5 mW
     - met
   * - rise_time_stretch (rise_time_stretch)
     - 8.6
     - 9.72
     - 13
     - 6.04
     - 8.43
     - <= 15 ns
     - met (stretch)
   * - fall_time_stretch (fall_time_stretch)
     - 7.26
     - 6.73
     - 11.5
     - 4.97
     - 8.49
     - <= 15 ns
     - met (stretch)
   * - HV rail current with the output parked low, at 125 C (parked_hv_current), ff_cold temp=125: 2.63, ff_hot temp=125: 2.63, ss_cold temp=125: 1.43, ss_hot temp=125: 1.43, tt temp=125: 1.88
     - 
     - 
     - 
     - 
     - 
     - <= 5 uA
     - met (stretch)
   * - G3P never driven below ground by its coupling capacitor (g3p_low)
     - 1.22
     - 1.18
     - 1.19
     - 1.25
     - 1.27
     - >= 0 V
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device, driver bench with a gate step (driver, FLS and chain) (driver_stress)
     - 3.38
     - 3.21
     - 3.22
     - 3.55
     - 3.55
     - <= 3.6 V
     - met
   * - Largest junction forward bias, driver bench (driver, FLS and chain) (driver_junction)
     - 0.0715
     - 0.0791
     - 0.0717
     - 0.0679
     - 0.062
     - <= 0.3 V
     - met
   * - Difference of the two FLS delays, PCMD to GP (fls_skew)
     - -0.241
     - -0.265
     - -0.395
     - -0.157
     - -0.229
     - -1 to 1 ns
     - met
   * - Drop of the FLS latch's high node below VHV after a 2 us hold (fls_high_node)
     - 30
     - 19.7
     - 44.6
     - 25.5
     - 59.9
     - <= 100 mV
     - met
   * - Largest VGS, VGD or VDS of any SLS device, SLS bench into the driver's input (sls_stress)
     - 3.34
     - 3.16
     - 3.17
     - 3.51
     - 3.52
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any SLS device, SLS bench (sls_junction)
     - 0.0425
     - 0.0268
     - 0.0347
     - 0.0407
     - 0.0531
     - <= 0.3 V
     - met
   * - Trigger to y, rising, through the kit inverters and the SLS; worst-corner budget of the inverter and SLS (Delay and power budgets, 6.6 V pulser) (sls_delay_rise)
     - 2.42
     - 3.64
     - 4.38
     - 1.5
     - 1.98
     - <= 5.3 ns
     - met
   * - Trigger to y, falling, through the kit inverters and the SLS; worst-corner budget of the inverter and SLS (Delay and power budgets, 6.6 V pulser) (sls_delay_fall)
     - 1.99
     - 2.88
     - 3.55
     - 1.27
     - 1.72
     - <= 5.3 ns
     - met
   * - Largest VGS, VGD or VDS of any chain device, chain bench into the driver's NMOS stack (nchain_stress)
     - 3.35
     - 3.2
     - 3.19
     - 3.52
     - 3.52
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any chain device, chain bench (nchain_junction)
     - 0.0508
     - 0.0608
     - 0.0596
     - 0.0528
     - 0.0523
     - <= 0.3 V
     - met
   * - NCMD to GN, rising; worst-corner budget of the chain and PCMD gate (Delay and power budgets, 6.6 V pulser) (nchain_delay_rise)
     - 1.11
     - 1.18
     - 1.68
     - 0.782
     - 1.14
     - <= 2 ns
     - met
   * - NCMD to GN, falling; worst-corner budget of the chain and PCMD gate (Delay and power budgets, 6.6 V pulser) (nchain_delay_fall)
     - 1.13
     - 1.14
     - 1.69
     - 0.804
     - 1.21
     - <= 2 ns
     - met
   * - Time from MN1 off (GN under 20 % of VDD3) to MP1 on, rising edges. The PCMD gate waits for GN under MN1's threshold, so this is an interlock; 0.5 ns is over ten times the delay sigma over mismatch (dead_rise)
     - 4.53
     - 4.48
     - 7
     - 3.07
     - 4.98
     - >= 0.5 ns
     - met
   * - Time from MP1 off (GP within 20 % of VDD3 of VHV) to MN1 on, falling edges. TBBM must cover the FLS and buffer at every corner; 0.5 ns is over ten times the delay sigma over mismatch, and keeps margin for the wiring of the drawn FLS (dead_fall)
     - 4.11
     - 5.21
     - 7.4
     - 2.43
     - 3.49
     - >= 0.5 ns
     - met
   * - Largest reverse bias of any junction while pulsing, share of that junction's breakdown (junction_reverse_pulsing)
     - 55.6
     - 52.9
     - 52.8
     - 58.3
     - 58.3
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor while pulsing, share of its 15 V breakdown (mim_voltage_pulsing)
     - 28.6
     - 26.5
     - 27.1
     - 30.5
     - 31.2
     - <= 90 %
     - met
   * - Largest reverse bias of any junction through the rail ramp, share of that junction's breakdown (junction_reverse_ramp)
     - 55
     - 52.3
     - 52.3
     - 57.8
     - 57.8
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor through the rail ramp, share of its 15 V breakdown (mim_voltage_ramp)
     - 22
     - 20.9
     - 20.9
     - 23.1
     - 23.1
     - <= 90 %
     - met
   * - Largest reverse bias of any junction with the output parked low, share of that junction's breakdown (junction_reverse_parked)
     - 55
     - 52.3
     - 52.2
     - 57.8
     - 57.8
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor with the output parked low, share of its 15 V breakdown (mim_voltage_parked)
     - 22.2
     - 21.1
     - 21.2
     - 23.2
     - 23.3
     - <= 90 %
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device under short trigger pulses (shortpulse_hv_stress)
     - 3.57
     - 3.34
     - 3.47
     - 3.72
     - 3.86
     - <= 3.6 V
     - missed, pending
   * - Largest forward bias of any junction under short trigger pulses (shortpulse_junction)
     - 0.124
     - 0.0795
     - 0.0936
     - 0.408
     - 0.136
     - <= 0.3 V
     - missed, pending
   * - Largest reverse bias of any junction under short trigger pulses, share of that junction's breakdown (junction_reverse_shortpulse)
     - 55.6
     - 52.9
     - 52.9
     - 58.3
     - 58.3
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor under short trigger pulses, share of its 15 V breakdown (mim_voltage_shortpulse)
     - 28.9
     - 26.9
     - 27.9
     - 30.7
     - 31.5
     - <= 90 %
     - met
   * - Largest VGS, VGD or VDS of any FLS device, FLS bench driven by the driver's PCMD gate into MP1 (fls_stress)
     - 3.37
     - 3.21
     - 3.21
     - 3.55
     - 3.53
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any FLS device, FLS bench (fls_junction)
     - 0.0848
     - 0.088
     - 0.0729
     - 0.0943
     - 0.0695
     - <= 0.3 V
     - met
   * - Difference of the two FLS delays, PCMD to GP, in every one of 30 mismatch samples, typical (fls_skew_mismatch), tt sample 1: -0.208, tt sample 10: -0.206, tt sample 11: -0.245, tt sample 12: -0.224, tt sample 13: -0.186, tt sample 14: -0.195, tt sample 15: -0.232, tt sample 16: -0.245, tt sample 17: -0.243, tt sample 18: -0.234, tt sample 19: -0.279, tt sample 2: -0.235, tt sample 20: -0.215, tt sample 21: -0.21, tt sample 22: -0.235, tt sample 23: -0.199, tt sample 24: -0.282, tt sample 25: -0.205, tt sample 26: -0.212, tt sample 27: -0.208, tt sample 28: -0.216, tt sample 29: -0.252, tt sample 3: -0.202, tt sample 30: -0.229, tt sample 4: -0.246, tt sample 5: -0.287, tt sample 6: -0.229, tt sample 7: -0.27, tt sample 8: -0.235, tt sample 9: -0.245
     - 
     - 
     - 
     - 
     - 
     - -1 to 1 ns
     - met

.. results: end kistack

The 10 V pulser
---------------

kistack10 is the same pulser with four devices in each stack, for a 10 V rail. It keeps the trigger inverters and the static shifter kistack_sls, and has a driver, a floating shifter and a chain of its own (kistack10_driver, kistack10_fls and kistack10_nchain), wired by the top cell kistack10_pulser. VHV10 is held at three times VDD3 and VHV at twice it, because the gate of each stack device rests on a rail one VDD3 from its neighbour. Its rows are simulated with VHV10 and VHV exactly three and two times VDD3, so neither may exceed that. It is simulated from its schematics with estimated wire loads. With the drawn driver and FLS10 it is slower than these schematic figures, and its rise time misses the stretch row's 15 ns at ss_hot.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - trig
     - input
     - 0 to VDDL
     - trigger, OUT is driven to VHV10 while trig is high and to VSS while it is low
   * - out
     - output
     - 0 to VHV10
     - pulser output to the CMUT
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - logic rail of the two trigger inverters
   * - vdd3
     - supply
     - 3.135 to 3.465 V
     - low domain, gate of MN2, floor of the NMOS taps; sources and sinks current
   * - vhv
     - supply
     - 6.27 to 6.93 V, twice VDD3
     - floor of the floating domain, gate of MP2, floor of the PMOS taps; sources and sinks current
   * - vhv10
     - supply
     - 9.405 to 10.395 V, three times VDD3
     - top rail
   * - vss
     - ground
     - 0 V
     - ground and substrate

The NMOS stack is MN1 (gate GN), MN2 (gate VDD3), MN3 (gate G3N) and MN4 (gate G4N), and the PMOS stack MP1 (gate GP), MP2 (gate VHV), MP3 (gate G3P) and MP4 (gate G4P). While OUT is above VDD3, one compensated divider holds G3N at VDD3 + 0.5 (OUT - VDD3) and G4N at VDD3 + 0.85 (OUT - VDD3), and the PMOS side mirrors this about VHV with ratios 0.5 and 0.9. Clamps hold each tap at the end of its range, and each spans one tap to the next, never a tap to a far rail. MN4 sits in the kit's isolbox with its p-well on its own source and its isolation well on OUT, so that its inner junction carries only its own drain-source voltage and its n+ drain never sits on the substrate at 10 V. MP2, MP3 and MP4 each have their own N-well on their source. A hold NMOS gated by GP keeps Y1 at VHV while MP1 is off, and a hold PMOS gated by GN keeps X1 at VDD3 while MN1 is off.

The same timing model predicts the 10 V pulser's delays from its own SLS, chain and driver benches, through `python3 -m kistack.modelbench vhv10`, and its model bench holds them within 10 % of the 10 V pulse bench at each corner (row model_delay). Its figures are in the model group of the characteristics table below.

The rows, corners and benches are those of the 6.6 V pulser with VHV10 in place of VHV, and a share of the HV rail is a share of VHV10. The parked current row counts VHV10 and VHV together. The table below is generated from the sign-off run of the 10 V pulser, which simulates every block from its schematic.

.. results: begin kistack10 (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack10.toml` on the sources of revision 728fcca (verdict OPEN; every cell from its schematic): the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Output pulses formed for every trigger pulse, typical (function_tt)
     - 100
     - 
     - 
     - 
     - 
     - >= 100 %
     - met
   * - Output pulses formed for every trigger pulse (function)
     - 100
     - 100
     - 100
     - 100
     - 100
     - >= 100 %
     - met
   * - Output swing, share of the 10 V rail (swing)
     - 99.8
     - 99.8
     - 99.7
     - 99.9
     - 99.8
     - >= 94 %
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device while pulsing (hv_stress_pulsing)
     - 3.38
     - 3.34
     - 3.25
     - 3.55
     - 3.55
     - <= 3.6 V
     - met
   * - Largest forward bias of any junction while pulsing (junction_pulsing)
     - 0.0753
     - 0.0784
     - 0.0675
     - 0.0864
     - 0.0874
     - <= 0.3 V
     - met
   * - Largest voltage across any sg13_lv device while pulsing (lv_stress_pulsing)
     - 1.2
     - 1.09
     - 1.08
     - 1.323
     - 1.322
     - <= 1.32 V
     - missed, pending
   * - Largest VGS, VGD or VDS of any sg13_hv device through the ramp of VDD3, VHV and VHV10 (hv_stress_ramp)
     - 3.3
     - 3.14
     - 3.14
     - 3.47
     - 3.47
     - <= 3.6 V
     - met
   * - Largest forward bias of any junction through the rail ramp (junction_ramp)
     - 0.211
     - 0.267
     - 0.166
     - 0.228
     - 0.125
     - <= 0.3 V
     - met
   * - Largest voltage across any sg13_lv device through the rail ramp (lv_stress_ramp)
     - 1.2
     - 1.08
     - 1.08
     - 1.32
     - 1.32
     - <= 1.32 V
     - met
   * - Output after the rail ramp, share of the 10 V rail (settles_low)
     - 0.0197
     - 0.0113
     - 0.0308
     - 0.0157
     - 0.0419
     - <= 6 %
     - met
   * - Output rise time, 10 to 90 % (rise_time)
     - 8.58
     - 9.65
     - 12.9
     - 6.03
     - 8.4
     - <= 30 ns
     - met
   * - Output fall time, 90 to 10 % (fall_time)
     - 7.59
     - 7.17
     - 11.9
     - 5.25
     - 8.8
     - <= 30 ns
     - met
   * - Trigger to output delay, rising edges, 50 to 50 % (delay_rise)
     - 13.1
     - 15.1
     - 20.7
     - 8.92
     - 12.9
     - <= 30 ns
     - met
   * - Trigger to output delay, falling edges, 50 to 50 % (delay_fall)
     - 13.4
     - 15
     - 21.9
     - 8.88
     - 13.5
     - <= 30 ns
     - met
   * - Output pulse width at 50 % less trigger width (width_error)
     - 0.35
     - 0.123
     - 1.33
     - -0.0442
     - 0.636
     - -8 to 8 ns
     - met
   * - Sigma of the rising-edge delay over mismatch, typical, schematic (delay_sigma_rise), tt, sigma of 30 samples: 0.0381
     - 
     - 
     - 
     - 
     - 
     - <= 1 ns
     - met
   * - Sigma of the falling-edge delay over mismatch, typical, schematic (delay_sigma_fall), tt, sigma of 30 samples: 0.0262
     - 
     - 
     - 
     - 
     - 
     - <= 1 ns
     - met
   * - Average power from all rails, pulsing continuously (power)
     - 2.92
     - 
     - 
     - 
     - 
     - <= 3.5 mW
     - met
   * - Model delay less extracted-transistor delay, both edges (model_delay)
     - -2.43
     - -3.14
     - -2.55
     - -1.76
     - -1.38
     - -10 to 10 %
     - met
   * - rise_time_stretch (rise_time_stretch)
     - 8.58
     - 9.65
     - 12.9
     - 6.03
     - 8.4
     - <= 15 ns
     - met (stretch)
   * - fall_time_stretch (fall_time_stretch)
     - 7.59
     - 7.17
     - 11.9
     - 5.25
     - 8.8
     - <= 15 ns
     - met (stretch)
   * - Current from the 10 V and 6.6 V rails together with the output parked low, at 125 C (parked_hv_current), ff_cold temp=125: 12, ff_hot temp=125: 12, ss_cold temp=125: 6.37, ss_hot temp=125: 6.37, tt temp=125: 8.39
     - 
     - 
     - 
     - 
     - 
     - <= 5 uA
     - missed (stretch)
   * - G3P never driven below ground by its coupling capacitor (g3p_low)
     - 3.26
     - 3.12
     - 3.1
     - 3.41
     - 3.39
     - >= 0 V
     - met
   * - G4P, the lower PMOS tap, never driven below ground (g4p_low)
     - 0.563
     - 0.633
     - 0.517
     - 0.576
     - 0.47
     - >= 0 V
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device, driver bench with a gate step (driver, FLS10 and chain) (driver_stress)
     - 3.38
     - 3.34
     - 3.25
     - 3.56
     - 3.55
     - <= 3.6 V
     - met
   * - Largest junction forward bias, driver bench (driver, FLS10 and chain) (driver_junction)
     - 0.0753
     - 0.0784
     - 0.0674
     - 0.0864
     - 0.0876
     - <= 0.3 V
     - met
   * - Largest junction reverse bias, driver bench, share of that junction's breakdown (note on device ratings) (driver_junction_reverse)
     - 83
     - 78.9
     - 78.8
     - 87.1
     - 87.1
     - <= 90 %
     - met
   * - Difference of the two FLS10 delays, PCMD to GP (fls_skew)
     - 0.408
     - 0.544
     - 0.698
     - 0.254
     - 0.36
     - -1 to 1 ns
     - met
   * - Drop of the FLS10 latch's high node below VHV10 after a 2 us hold (fls_high_node)
     - 30.4
     - 19.9
     - 45.2
     - 26.1
     - 63.6
     - <= 100 mV
     - met
   * - Largest VGS, VGD or VDS of any SLS device, SLS bench into the 10 V driver's input (sls_stress)
     - 3.34
     - 3.16
     - 3.17
     - 3.51
     - 3.52
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any SLS device, SLS bench (sls_junction)
     - 0.0425
     - 0.0268
     - 0.0346
     - 0.0407
     - 0.0531
     - <= 0.3 V
     - met
   * - Trigger to y, rising, through the kit inverters and the SLS; worst-corner budget of the 6.6 V pulser; the 10 V plan budgets 4.5 ns at ss_hot (Delay and power budgets, 10 V pulser) (sls_delay_rise)
     - 2.42
     - 3.64
     - 4.38
     - 1.5
     - 1.98
     - <= 5.3 ns
     - met
   * - Trigger to y, falling, through the kit inverters and the SLS; worst-corner budget of the 6.6 V pulser; the 10 V plan budgets 4.5 ns at ss_hot (Delay and power budgets, 10 V pulser) (sls_delay_fall)
     - 1.99
     - 2.88
     - 3.54
     - 1.27
     - 1.72
     - <= 5.3 ns
     - met
   * - Largest VGS, VGD or VDS of any chain device, chain bench into the 10 V driver's NMOS stack (nchain_stress)
     - 3.35
     - 3.19
     - 3.19
     - 3.52
     - 3.52
     - <= 3.6 V
     - met
   * - Largest junction forward bias of any chain device, chain bench (nchain_junction)
     - 0.0502
     - 0.059
     - 0.0575
     - 0.0503
     - 0.0517
     - <= 0.3 V
     - met
   * - NCMD to GN, rising, into the 10 V driver's MN1 (nchain_delay_rise)
     - 1.28
     - 1.35
     - 1.92
     - 0.909
     - 1.33
     - <= 2 ns
     - met
   * - NCMD to GN, falling, into the 10 V driver's MN1 (nchain_delay_fall)
     - 0.951
     - 0.976
     - 1.44
     - 0.675
     - 1.01
     - <= 2 ns
     - met
   * - Time from MN1 off (GN under 20 % of VDD3) to MP1 on (GP more than 20 % of VDD3 below VHV10), rising edges (dead_rise)
     - 4.36
     - 4.26
     - 6.73
     - 3.01
     - 4.71
     - >= 0.5 ns
     - met
   * - Time from MP1 off to MN1 on, falling edges; TBBM must cover FLS10 and its buffer at every corner (dead_fall)
     - 2.2
     - 2.87
     - 4.11
     - 1.22
     - 1.8
     - >= 0.5 ns
     - met
   * - Largest VGS, VGD or VDS of any FLS10 device, FLS bench driven by the driver's PCMD gate into MP1, with short PCMD pulses (fls_stress)
     - 3.47
     - 3.28
     - 3.33
     - 3.67
     - 3.66
     - <= 3.6 V
     - missed, pending
   * - Largest junction forward bias of any FLS10 device, FLS bench (fls_junction)
     - 0.171
     - 0.122
     - 0.106
     - 0.175
     - 0.127
     - <= 0.3 V
     - met
   * - Difference of the two FLS10 delays, PCMD to GP, in every one of 30 mismatch samples, typical (fls_skew_mismatch), tt sample 1: 0.643, tt sample 10: 0.608, tt sample 11: 0.632, tt sample 12: 0.629, tt sample 13: 0.626, tt sample 14: 0.602, tt sample 15: 0.605, tt sample 16: 0.605, tt sample 17: 0.619, tt sample 18: 0.607, tt sample 19: 0.602, tt sample 2: 0.597, tt sample 20: 0.62, tt sample 21: 0.633, tt sample 22: 0.614, tt sample 23: 0.597, tt sample 24: 0.609, tt sample 25: 0.608, tt sample 26: 0.611, tt sample 27: 0.633, tt sample 28: 0.585, tt sample 29: 0.645, tt sample 3: 0.651, tt sample 30: 0.623, tt sample 4: 0.62, tt sample 5: 0.617, tt sample 6: 0.642, tt sample 7: 0.639, tt sample 8: 0.632, tt sample 9: 0.628
     - 
     - 
     - 
     - 
     - 
     - -1 to 1 ns
     - met
   * - Largest reverse bias of any junction while pulsing, share of that junction's breakdown (junction_reverse_pulsing)
     - 83
     - 78.9
     - 78.8
     - 87.1
     - 87.1
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor while pulsing, share of its 15 V breakdown (mim_voltage_pulsing)
     - 55.4
     - 51.5
     - 52.9
     - 58.3
     - 60
     - <= 90 %
     - met
   * - Largest reverse bias of any junction through the rail ramp, share of that junction's breakdown (junction_reverse_ramp)
     - 82.5
     - 78.4
     - 78.4
     - 86.6
     - 86.6
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor through the rail ramp, share of its 15 V breakdown (mim_voltage_ramp)
     - 44
     - 41.8
     - 41.8
     - 46.2
     - 46.2
     - <= 90 %
     - met
   * - Largest reverse bias of any junction with the output parked low, share of that junction's breakdown (junction_reverse_parked)
     - 82.6
     - 78.4
     - 78.5
     - 86.6
     - 86.6
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor with the output parked low, share of its 15 V breakdown (mim_voltage_parked)
     - 44
     - 41.8
     - 41.8
     - 46.2
     - 46.2
     - <= 90 %
     - met
   * - Largest VGS, VGD or VDS of any sg13_hv device under short trigger pulses (shortpulse_hv_stress)
     - 3.53
     - 3.42
     - 3.43
     - 3.66
     - 3.82
     - <= 3.6 V
     - missed, pending
   * - Largest forward bias of any junction under short trigger pulses (shortpulse_junction)
     - 0.257
     - 0.24
     - 0.178
     - 0.153
     - 0.187
     - <= 0.3 V
     - met
   * - Largest reverse bias of any junction under short trigger pulses, share of that junction's breakdown (junction_reverse_shortpulse)
     - 83
     - 78.9
     - 78.8
     - 87.1
     - 87.1
     - <= 90 %
     - met
   * - Largest voltage across any MIM capacitor under short trigger pulses, share of its 15 V breakdown (mim_voltage_shortpulse)
     - 55.4
     - 51.5
     - 52.9
     - 58.3
     - 60
     - <= 90 %
     - met

.. results: end kistack10

.. results: begin kistack10_characteristics (generated by kistack/results.py, make results; do not edit)

The schematic group is from `signoff run signoff/kistack10.toml` on the sources of revision 728fcca (verdict OPEN; every cell from its schematic). The model group is from the model bench of the same sign-off run.

Min and max are over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and typ is the tt figure. A row run at tt alone has no min or max.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Limit
     - Schematic min
     - typ
     - max
     - Model min
     - typ
     - max
   * - Trigger to output delay, rising edge
     - ns
     - <= 30 ns
     - 8.92
     - 13.1
     - 20.7
     - 8.77
     - 12.8
     - 20.2
   * - Trigger to output delay, falling edge
     - ns
     - <= 30 ns
     - 8.88
     - 13.4
     - 21.9
     - 8.82
     - 13.3
     - 21.7
   * - Rise time, 10 to 90 %
     - ns
     - <= 30 ns
     - 6.03
     - 8.58
     - 12.9
     - 6.03
     - 8.58
     - 12.9
   * - Fall time, 90 to 10 %
     - ns
     - <= 30 ns
     - 5.25
     - 7.59
     - 11.9
     - 5.25
     - 7.58
     - 11.9
   * - Pulse width less trigger width
     - ns
     - -8 to 8 ns
     - -0.0442
     - 0.35
     - 1.33
     - 0.0494
     - 0.507
     - 1.57
   * - Output swing, share of the HV rail
     - %
     - >= 94 %
     - 99.7
     - 99.8
     - 99.9
     - 
     - 
     - 
   * - Average power, pulsing continuously
     - mW
     - <= 3.5 mW
     - 
     - 2.92
     - 
     - 
     - 
     - 
   * - Energy per pulse
     - nJ
     - 
     - 
     - 
     - 
     - 2.09
     - 2.34
     - 2.64
   * - Delay jitter, rising edge (estimate from .noise)
     - ps
     - 
     - 
     - 
     - 
     - 0.114
     - 0.155
     - 0.228
   * - Delay jitter, falling edge (estimate from .noise)
     - ps
     - 
     - 
     - 
     - 
     - 0.0838
     - 0.107
     - 0.135
   * - Model delay less extracted delay
     - %
     - -10 to 10 %
     - 
     - 
     - 
     - -3.14
     - -2.43
     - -1.38
   * - Dead time, MN1 off to MP1 on
     - ns
     - >= 0.5 ns
     - 3.01
     - 4.36
     - 6.73
     - 
     - 
     - 
   * - Dead time, MP1 off to MN1 on
     - ns
     - >= 0.5 ns
     - 1.22
     - 2.2
     - 4.11
     - 
     - 
     - 
   * - HV rail current, output parked low, 125 C
     - uA
     - <= 5 uA
     - 6.37
     - 8.39
     - 12
     - 
     - 
     - 
   * - Largest sg13_hv device voltage, pulsing
     - V
     - <= 3.6 V
     - 3.25
     - 3.38
     - 3.55
     - 
     - 
     - 
   * - Largest junction forward bias, pulsing
     - V
     - <= 0.3 V
     - 0.0675
     - 0.0753
     - 0.0874
     - 
     - 
     - 
   * - Largest sg13_lv device voltage, pulsing
     - V
     - <= 1.32 V
     - 1.08
     - 1.2
     - 1.323
     - 
     - 
     - 
   * - Largest sg13_hv device voltage, rail ramp
     - V
     - <= 3.6 V
     - 3.14
     - 3.3
     - 3.47
     - 
     - 
     - 
   * - Largest junction forward bias, rail ramp
     - V
     - <= 0.3 V
     - 0.125
     - 0.211
     - 0.267
     - 
     - 
     - 
   * - Largest sg13_lv device voltage, rail ramp
     - V
     - <= 1.32 V
     - 1.08
     - 1.2
     - 1.32
     - 
     - 
     - 
   * - Output after the rail ramp, share of the HV rail
     - %
     - <= 6 %
     - 0.0113
     - 0.0197
     - 0.0419
     - 
     - 
     - 
   * - Largest junction reverse bias, pulsing, share of its breakdown
     - %
     - <= 90 %
     - 78.8
     - 83
     - 87.1
     - 
     - 
     - 
   * - Largest MIM voltage, pulsing, share of its breakdown
     - %
     - <= 90 %
     - 51.5
     - 55.4
     - 60
     - 
     - 
     - 
   * - Largest junction reverse bias, rail ramp, share of its breakdown
     - %
     - <= 90 %
     - 78.4
     - 82.5
     - 86.6
     - 
     - 
     - 
   * - Largest MIM voltage, rail ramp, share of its breakdown
     - %
     - <= 90 %
     - 41.8
     - 44
     - 46.2
     - 
     - 
     - 
   * - Largest junction reverse bias, output parked low, share of its breakdown
     - %
     - <= 90 %
     - 78.4
     - 82.6
     - 86.6
     - 
     - 
     - 
   * - Largest MIM voltage, output parked low, share of its breakdown
     - %
     - <= 90 %
     - 41.8
     - 44
     - 46.2
     - 
     - 
     - 
   * - Largest sg13_hv device voltage, short trigger pulses
     - V
     - <= 3.6 V
     - 3.42
     - 3.53
     - 3.82
     - 
     - 
     - 
   * - Largest junction forward bias, short trigger pulses
     - V
     - <= 0.3 V
     - 0.153
     - 0.257
     - 0.257
     - 
     - 
     - 

.. results: end kistack10_characteristics

Every rail's current with the output parked low:

.. results: begin kistack10_parked (generated by kistack/results.py, make results; do not edit)

From the parked bench of `signoff run signoff/kistack10.toml` on the sources of revision 728fcca, the mean over the second half of the 4 us run. A negative current flows back into its rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - VHV10 (uA)
     - VHV (uA)
     - VDD3 (uA)
     - VDDL (uA)
   * - tt
     - 1.49
     - 5.15
     - 20.6
     - 0.000114
   * - tt, 125 C
     - 1.87
     - 6.52
     - 26
     - 0.00406
   * - ss_cold
     - 0.979
     - 3.35
     - 13.3
     - 1.09e-05
   * - ss_cold, 125 C
     - 1.42
     - 4.94
     - 19.7
     - 0.00057
   * - ss_hot
     - 1.42
     - 4.94
     - 19.7
     - 0.00057
   * - ss_hot, 125 C
     - 1.42
     - 4.94
     - 19.7
     - 0.00057
   * - ff_cold
     - 1.83
     - 6.2
     - 24.7
     - 0.000182
   * - ff_cold, 125 C
     - 2.81
     - 9.16
     - 36.6
     - 0.022
   * - ff_hot
     - 2.81
     - 9.16
     - 36.6
     - 0.022
   * - ff_hot, 125 C
     - 2.81
     - 9.16
     - 36.6
     - 0.022

.. results: end kistack10_parked

Power is the binding row of the 10 V pulser. The table below gives each line of its power budget (`Delay and power budgets <budgets.rst>`_, 10 V pulser) as its bench measures it at tt. The driver bench drives the driver with FLS10 and the chain as its loads into the CMUT and measures each block's rails apart. The dividers' power is the mean of V^2 / R over every rhigh unit, with R from a unit of the same size that the bench biases at the corner. The capacitor lines are estimates, and the SLS line comes from the SLS bench at one trigger pulse and its bias, scaled to 1.25 MHz.

.. results: begin kistack10_power (generated by kistack/results.py, make results; do not edit)

From the benches of `signoff run signoff/kistack10.toml` on the sources of revision 728fcca, at tt, over one 800 ns period. The estimates count each capacitor as charged once a period through the stack from a rail. Because the taps and middle nodes pass charge to one another, they add up to more than the driver's own line, which is measured.

.. list-table::
   :header-rows: 1

   * - Line
     - Bench
     - Power (mW)
   * - Whole pulser, every rail
     - pulse
     - 2.92
   * - Driver bench, every rail of the driver
     - driver
     - 2.88
   * - CMUT capacitance, C V^2 f from the swing of OUT
     - driver
     - 1.83
   * - CMUT resistance, mean of OUT^2 over 80 kOhm
     - driver
     - 0.583
   * - Driver's own, its rails less the two CMUT lines
     - driver
     - 0.468
   * - of which the dividers, V^2 / R of every rhigh unit
     - driver
     - 0.121
   * - of which the tap capacitors, C dV^2 f (estimate)
     - driver
     - 0.215
   * - of which the middle-node capacitors, C dV^2 f (estimate)
     - driver
     - 0.127
   * - of which the logic loads, C dV^2 f (estimate)
     - driver
     - 0.0102
   * - Dead-time pre-charge of OUT, drawn from VDD3 in place of VHV10
     - driver
     - 0.0459
   * - Gate drive of MN1, the chain's VDD3
     - driver
     - 0.00525
   * - FLS10 and its buffer into MP1, its three rails
     - driver
     - 0.0342
   * - SLS and trigger inverters at 1.25 MHz, VDD3 and VDDL
     - sls
     - 0.00427

.. results: end kistack10_power

The 10 V driver and FLS10 are drawn (`Layout of the 10 V output driver <layout_driver10.rst>`_, `Floating shifter layout of the 10 V pulser <layout_fls10.rst>`_) and signed off as blocks on their own configurations, whose rows are given below. The pulser's tables above still simulate both from their schematics.

.. results: begin kistack10_driver (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack10_driver.toml` on the sources of revision 728fcca (verdict OPEN; kistack10_driver from the extracted layout): the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Largest VGS, VGD or VDS of any sg13_hv device of the drawn kistack10_driver, in its own bench: gate step into the CMUT model, with FLS10 and the 10 V chain as its loads (driver10_hv_stress)
     - 3.4
     - 3.36
     - 
     - 3.57
     - 3.57
     - <= 3.6 V
     - met

Drawn area: kistack10_driver 98226.1 um2.

.. results: end kistack10_driver

.. results: begin kistack10_fls (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack10_fls.toml` on the sources of revision 728fcca (verdict OPEN; kistack10_fls from the extracted layout): the sign-off run.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
     - Status
   * - Largest VGS, VGD or VDS of any sg13_hv device of the drawn kistack10_fls, in its own bench: driven from the 10 V driver's PCMD gate, into the gate of its MP1, with short PCMD pulses (fls10_hv_stress)
     - 3.49
     - 3.31
     - 
     - 3.65
     - 3.71
     - <= 3.6 V
     - missed, pending

Drawn area: kistack10_fls 39832.0 um2.

.. results: end kistack10_fls
