Layout of the output driver
===========================

kistack_driver is drawn by a Magic script, ``layout/kistack_driver.tcl``, which places the kit's device generators and wires them with straight metal, with the channel routing of ``layout/rows.tcl``, which the 10 V driver's script shares. ``make layout`` runs it and then the GDS fix-up of the rhigh markers, and writes ``build/gds/kistack_driver.gds`` with the netlist that is signed off, ``build/gds/kistack_driver_extracted.spice``. Nothing that the script builds is committed.

.. image:: plots/driver_layout.png
   :width: 420

The plot is drawn from the GDS by ``$PYTHON_EXE doc/plots/plot_layout.py``, which draws every drawn block.

Floorplan
---------

The block is built from six rows of devices, each with a routing channel above it. Every device pin leaves its row upwards on metal3 and lands on the channel's metal4 track of its net, and the tracks that carry the edge current lie next to their row. A signal that has tracks in several channels joins them on a metal5 spine at the right edge. In the two channels of the stacks, VSS, VHV, OUT and VDD3 are metal4 tracks cut all along their length up to topmetal2 straps, which meet the topmetal1 rails at the left edge. Elsewhere a rail is a plain metal4 track tied down from its topmetal1 rail, because it carries no edge current. The stripes of every device of 1 um or wider are cut to metal3 along their whole length.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Row
     - Contents
     - Well
   * - 1
     - MN3, MN2, MN1 (16 fingers), MN4, MN6, MP4
     - substrate, a tie ring around each device; MP4 on VDD3
   * - 2
     - MP3 and MP2 (each two copies of 34 fingers, one above the other), MP1 (32 fingers), MP6
     - MP3 alone on Y2; MP2, MP1 and MP6 on VHV
   * - 3
     - input inverter, MN1-off detector, PCMD gate, their MIM loads
     - substrate and VDD3 wells
   * - 4
     - TBBM delay line, NCMD gate, their MIM loads
     - substrate and VDD3 wells
   * - 5
     - XCB_P, XCA_N, XCB_N, XCX1
     - none
   * - 6
     - XCA_P, XCY1, XCY12, the ten rhigh units of the dividers
     - none

A p+ ring tied to VSS surrounds the first two rows and their channels, so the stacks, which carry the edge current, are apart from the logic, and every device of the stacks has its own substrate or n-well tie ring as well. OUT leaves MN3 (row 1) and MP3 (row 2) on the 3.5 um metal4 tracks of the first two channels, each cut up to its topmetal2 strap, and the two straps meet on the OUT rail at the left edge, beside MN3 and MP3. The wells of MP3 and of MP2 are 3 um apart, more than the 1.8 um that the rules ask between wells on different nets.

Each arm of a top-gate divider is a chain of equal rhigh units (0.5 um by 13.5 um), all drawn side by side in one orientation, so the ratio of 2 to 3 units holds over process. The units are 1.25 um apart, because the EXTBlock that the fix-up adds around each one needs 0.31 um of space.

Ports are labelled on metal of the top cell: the signals on their metal4 tracks, and OUT, VHV, VDD3 and VSS on the topmetal2 strap of the channel that carries their largest current (OUT and VSS on the channel of the NMOS stack, VHV and VDD3 on that of the PMOS stack). Its outline is given below, against a target of 0.02 mm2 for the driver and the FLS together. The MIM capacitors alone take 3,744 um2, and most of the rest is channel height and the rails and spines at the two edges.

.. results: begin kistack_driver_outline

.. results: end kistack_driver_outline

Rail drops
----------

The drops below are computed for the largest current of each rail, from the port to the device, with the drawn widths and numbers of cuts and the kit's sheet and via resistances, typical and worst case (metal3 and metal4 88 and 103 mOhm/sq, topmetal1 18 and 21, topmetal2 11 and 15; via2 to via4 9 and 20 Ohm a cut, topvia1 2.2 and 4, topvia2 1.1 and 2.2). The path is split into the topmetal straps, the cuts from topmetal2 down to metal4 under the device, and the device's own straps (via3 arrays, metal3 and via2 arrays to the stripes).

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 14 13 13

   * - Rail, to the device
     - Current
     - Topmetal straps
     - Cuts to metal4
     - Device straps
     - Drop, typical
     - Drop, worst
   * - VSS, to the sources of MN1
     - 25 mA
     - 0.25 Ohm
     - 0.22 Ohm
     - 0.36 Ohm
     - 20.6 mV
     - 36.3 mV
   * - VHV, to the sources of MP1
     - 25 mA
     - 0.37 Ohm
     - 0.13 Ohm
     - 0.22 Ohm
     - 17.8 mV
     - 29.2 mV
   * - OUT, to the drains of MN3
     - 25 mA
     - 0.07 Ohm
     - 0.16 Ohm
     - 0.31 Ohm
     - 13.3 mV
     - 21.8 mV
   * - OUT, to the drains of MP3
     - 25 mA
     - 0.26 Ohm
     - 0.12 Ohm
     - 0.31 Ohm
     - 17.1 mV
     - 25.0 mV
   * - VDD3, to the sources of MP6
     - 2 mA
     - 0.46 Ohm
     - 0.67 Ohm
     - 3.2 Ohm
     - 8.7 mV
     - 13.4 mV

The resistances are the typical ones. Each path is taken as if the whole current reached the device's centre from the port through the topmetal2 strap alone and went down only through the cuts under the device, which overstates the drop, because the topmetal1 bar under each strap and the cuts beside the device share the current.

MN1 and MP1 are drawn with 16 and 32 fingers of 2.5 um, so that the edge current is spread over 8 and 16 stripes. The worst drop, 20.6 mV typical and 36.3 mV worst case on VSS at MN1, takes 15 to 27 % of the 135 mV stress margin, and only for the few nanoseconds of an edge. Capacitance-only extraction does not show these drops, so they are not in the simulated netlist.

MP3's well on Y2
----------------

Capacitance extraction does not give the capacitance of MP3's own n-wells to the substrate, because the kit's Magic rules leave well capacitance undefined. The two wells measure 251 um2 with 80 um of edge each, which the kit's n-well junction values (70 aF/um2 and 471 aF/um at 0 V, grading 0.387 from 0.336 V) put at 111 fF at 0 V, 52 fF at 2 V and 34 fF at 7 V. Y2 swings between about 2 and 7 V, so 45 fF is used. The layout script extracts the block with Magic, as signoff does, adds ``cwell_y2 y2 vss 45f`` to that netlist, and signoff/kistack_driver.toml names the result in its ``extracted`` key, so the rows judged on the drawn driver include the well. The schematic carries the same estimate as a comment only, because LVS refuses an ideal capacitor there.

Checks
------

The block's own sign-off run judges DRC, LVS and extraction on the GDS that ``make layout`` writes, and its row on the extracted netlist with the well estimate. The table is generated by ``make results`` from that run.

.. results: begin kistack_driver_checks

.. results: end kistack_driver_checks

On the extracted driver the rising delay of the driver bench is 14.2 to 14.9 ns at these corners, about 3 ns more than on the schematic, because the wiring of the MN1-off detector slows its trip.
