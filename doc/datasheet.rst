kistack pulser
==============

Kistack is a unipolar 6.6 Vpp pulser for driving a CMUT element from a 1.2 V trigger, built from the sg13_hv and sg13_lv transistors of IHP SG13G2 only. The output stage stacks three hv devices on each side, with the middle gates at VDD3 and the top gates biased dynamically from the output, so that no device sees more than 3.6 V while the output swings between VSS and VHV = 2 x VDD3.

.. image:: plots/pulse_tt.png

The plot is drawn by ``doc/plots/plot_pulse.py`` from the pulse bench at tt (schematic).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - trig
     - input, VDDL domain
     - trigger; OUT is driven to VHV while trig is high and to VSS while it is low
   * - out
     - output, 0 to VHV
     - pulser output, for a CMUT of 15 pF in parallel with 80 kOhm
   * - vddl
     - supply
     - logic rail, 1.08 to 1.32 V
   * - vdd3
     - supply
     - 3.3 V rail, 3.135 to 3.465 V; it sinks current while OUT is high, because the bias dividers return current into it
   * - vhv
     - supply
     - HV rail, held at twice VDD3, 6.27 to 6.93 V
   * - vss
     - ground
     - ground and substrate

Operating conditions
--------------------

Junction temperature from -40 to 125 C. Trigger pulses of 384 ns at 1.25 MHz. The rails may rise together from zero over 1 us with trig low, after which OUT settles low.

Characteristics
---------------

Every figure below is judged against the specification's rows at the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot). The slow corners use the low rails and the fast corners the high rails. The driver and the floating shifter are simulated from their extracted layouts (capacitance only) in the sign-off run, and from their schematics with estimated wire loads in the schematic run. The static shifter, the chain and the trigger inverters are schematics in both. The tables are generated, and each names the run that made it.

.. results: begin kistack
.. results: end kistack

Drawn blocks
------------

The driver and the floating shifter are drawn by Magic scripts from the kit's device generators (``make layout``), and each is signed off on its own: DRC with the kit's KLayout deck, LVS, capacitance extraction, and the device-stress row on its extracted netlist in its own bench. The floorplans, wells, matched pairs and the rail drops computed from the drawn widths are given in the layout notes of each block (Layout of the output driver, and Floating shifter layout). The static shifter, the chain and the trigger inverters are not drawn yet.

.. image:: plots/driver_layout.png
   :width: 300

.. image:: plots/fls_layout.png
   :width: 500

The plots are drawn from the built GDS by the generators beside them in doc/plots/.

.. results: begin kistack_driver
.. results: end kistack_driver

.. results: begin kistack_fls
.. results: end kistack_fls
