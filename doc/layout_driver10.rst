Layout of the 10 V output driver
================================

kistack10_driver is drawn by a Magic script, ``layout/kistack10_driver.tcl``, in the manner of the 6.6 V driver and with its channel routing (``layout/rows.tcl``). It places the kit's device generators in rows, wires them with straight metal, surrounds MN4 with the kit's isolbox, and writes ``build/gds/kistack10_driver.gds`` and the netlist that is signed off, ``build/gds/kistack10_driver_extracted.spice``. ``make layout`` runs it, then the GDS fix-up of the rhigh markers and the merge of the transistor fingers. Nothing that the script builds is committed.

.. image:: plots/driver10_layout.png
   :width: 420

The plot is drawn from the GDS by ``$PYTHON_EXE doc/plots/plot_layout.py``.

Floorplan
---------

The block is built from six rows of devices, each with a routing channel above it. Every pin leaves its row upwards on metal3 and lands on the channel's metal4 track of its net. A net with tracks in several channels joins them on a metal5 spine at the right edge. No channel is shared by the rows on both its sides, because the metal3 exits of the two rows would cross (note "10 V driver layout: a channel shared by two rows").

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Row
     - Contents
     - Well
   * - 1
     - MN1 (18 fingers of 3 um), MN2 (27 of 5 um), MN3 and MN4 (32 of 5 um), XMN_CN3, XMN_CP4, XMN_DP4, XMN_CP3, XMN_HY1
     - substrate, a tie ring around each device; MN4 in its isolbox
   * - 2
     - MP1 (42 fingers of 2.5 um), MP2 (two copies of 90 fingers of 5 um, one above the other), MP3 and MP4 (two copies of 45 fingers each), XMP_CN4, XMP_CN3, XMP_CP3, XMP_HX1
     - one N-well for each device on its own source or bulk net
   * - 3
     - the ten rhigh units of the PMOS tap divider, XCY1A, XCY1B, XCY12, XCP1, XCP2A, XCP2B, XCP3A to XCP3C
     - none
   * - 4
     - the twenty rhigh units of the NMOS tap divider, XCX1, XCX12, XCX23, XCX3, XCN1, XCN2A, XCN2B, XCN3A to XCN3C
     - none
   * - 5
     - input inverter, MN1-off detector, PCMD gate, their MIM loads
     - substrate and VDD3 wells
   * - 6
     - TBBM delay line, NCMD gate, their MIM loads
     - substrate and VDD3 wells

The two capacitor rows lie directly above the stacks, the PMOS tap capacitors first, so that their channels are next to the channels of the stacks and the tap and middle-node tracks reach the spines over the shortest distance. The MIM capacitors take 14,926 um2. In the detector row, XCSM and the detector's PMOS devices sit next to XMN_SA, and the SM and MN1_OFF tracks lie next to VSS, away from GN.

Each divider is one row of equal rhigh units, 0.5 um wide, 16.6 um long in the NMOS divider and 33.2 um long in the PMOS divider, all in one orientation and 1.25 um apart, so the ratios of 3 to 7 to 10 and of 1 to 4 to 5 units hold over process. The units are chained by metal1 links that alternate between their two ends. Each tap leaves from one unit only, one whose other end is a plain link, so no unit carries two metal3 exits.

A p+ ring tied to VSS surrounds the stacks and the capacitor rows, apart from the logic, and every device of the stacks has its own substrate or N-well tie ring as well.

Wells
-----

Every PMOS of the stacks and every tap clamp has its own N-well, tied by its generator ring to the net below. Wells on different nets are 3 um apart in the stack row and at least 1.8 um apart everywhere, and the copies of MP2, MP3 and MP4, which are on one net each, are 0.7 um apart.

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 16 18

   * - Devices
     - Well net
     - Area
     - Edge
     - Estimate
   * - MP1
     - VHV10
     - 
     - 
     - rail
   * - MP2, two copies
     - Y1
     - 1,262 um2
     - 358 um
     - 73.1 fF at 8.3 V
   * - MP3, two copies
     - Y2
     - 651 um2
     - 200 um
     - 43.5 fF at 6.5 V
   * - MP4, two copies
     - Y3
     - 651 um2
     - 200 um
     - 47.9 fF at 5.0 V
   * - XMP_CN4
     - G4N
     - 254 um2
     - 69 um
     - 17.2 fF at 5.0 V
   * - XMP_CN3
     - G3N
     - 254 um2
     - 69 um
     - 17.9 fF at 4.5 V
   * - XMP_CP3
     - G3P
     - 53 um2
     - 30 um
     - 6.1 fF at 5.0 V
   * - XMP_HX1 and the logic
     - VDD3
     - 
     - 
     - rail

Capacitance extraction does not give a well's capacitance to the substrate, so the script adds one capacitor to VSS for every well off a rail. The estimate takes the drawn area and edge of the generator cells with the kit's N-well junction values (70 aF/um2 and 471 aF/um at 0 V, grading 0.387 from 0.336 V) at about the middle of the node's swing.

MN4's isolbox
-------------

MN4 sits in an isolbox drawn by the kit's ``sg13g2::hvdeep_nwell_draw`` over a box of 45 um by 12 um, the size of the schematic's ``xiso4``. The 33.3 um by 7.1 um transistor cell with its tie ring fits inside it, with 5.1 um between the cell and the inner edge of the ring at each side and 1.7 um at the top and bottom. The tie ring of MN4 is its p-well and is taken to X3 with MN4's sources. The isolation ring is taken out on metal3 at the top edge, beyond MN4's stripes, to the OUT track of the first channel. The ring's n+ and N-well are widened by 10 nm on each of their edges, because the ring as the kit draws it is 10 nm short of the ThickGateOx width rule (note "10 V driver layout: DRC on the isolbox ring").

Magic's extraction has no isolbox device. The script appends ``xiso4 x3 out vss isolbox w=45.0u l=12.0u`` to the extracted netlist, on the drawn size, so the block that is simulated carries the isolbox's two junctions, the inner one from X3 to OUT and the well edge from OUT to the substrate. ``signoff/kistack10_driver.toml`` names this netlist in its ``extracted`` key.

Magic's flat netlist also names MN4's p-well as the substrate, so it writes every net's capacitance to the substrate onto X3. The script rewrites each capacitor to X3: the coupling that the top cell's extraction gives between X3 and that net stays on X3, and the rest goes to VSS (note "10 V driver layout: MN4's p-well taken as the substrate in the extracted netlist").

Signoff's LVS refuses the isolbox on the schematic side ("in the schematic, xiso4 uses isolbox, which is neither a defined subcircuit nor a device of the kit"), as the note "Isolbox in LVS and extraction" found on a small cell. The drawn block is therefore also checked against a copy of the schematic without its ``xiso4`` line, which matches.

Rails
-----

OUT, VHV10 and VSS carry the CMUT's edge current. In the channels of the two stacks, VSS and OUT (NMOS stack) and VHV10 and OUT (PMOS stack) are metal4 tracks, 5 um and 3.5 um wide, cut along their whole length up to metal5, a topmetal1 strap 2.4 um wide and a topmetal2 strap 3 um wide. The straps meet 2 um wide topmetal1 rails at the left edge (OUT 5 um), so OUT joins MN4 and MP4 there. VHV, VDD3 and the rails of the capacitor and logic channels are plain metal4 tracks 1 or 2 um wide, tied down from their topmetal1 rails at the left edge. The stripes of every device of 1 um or wider are cut to metal3 along their whole length, and stripes away from the gate and ring exits carry the current on metal3 as wide as the finger pitch allows. The drops on the rails have not been computed for this block.

Ports are labelled on metal of the top cell: the signals on their metal4 tracks, OUT and VSS on the topmetal2 strap of the NMOS stack's channel, VHV10 on that of the PMOS stack's channel, and VHV and VDD3 on their topmetal1 rails.

Checks
------

DRC passes with no errors, LVS fails only on the isolbox as described above, and the extraction passes (``signoff run signoff/kistack10_driver.toml --only drc,lvs,pex``). The LVS of the block against the schematic without ``xiso4`` matches (``signoff run --only lvs`` on a scratch configuration with that schematic and this GDS). The block's row is judged on the netlist with the isolbox, the well estimates and the substrate rewrite. The first table is generated by ``make results`` from the block's own sign-off run, and the outline is measured from the same GDS.

.. results: begin kistack10_driver_checks (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack10_driver.toml` on the sources of revision 728fcca (verdict OPEN).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck (drc)
     - pass: no violation
   * - LVS, Magic and netgen (lvs)
     - fail: in the schematic, xiso4 uses isolbox, which is neither a defined subcircuit nor a device of the kit
   * - extraction, capacitance only (pex)
     - pass: 4106 fF and 0 resistors of wiring in build/signoff/kistack10_driver/netlists/kistack10_driver.spice
   * - ``kistack10_driver.area_um2``
     - 98226.1
   * - ``kistack10_driver.wiring_fF``
     - 4105.5
   * - row driver10_hv_stress
     - pass: 3.56727 V (at most 3.6) at ff_hot; 4 values from 3.3579 to 3.5673

.. results: end kistack10_driver_checks

.. results: begin kistack10_driver_outline (generated by doc/plots/pin_table.py, make results; do not edit)

From build/gds/kistack10_driver.gds as judged by `signoff run signoff/kistack10_driver.toml` on the sources of revision 728fcca: the block measures 356.35 um by 275.65 um, 98226.1 um2.

.. results: end kistack10_driver_outline

The table below compares the row on the schematic and on the drawn block, each from the driver bench (``signoff sim signoff/kistack10_driver.toml driver --corner CORNER``, and ``--schematic`` for the schematic column, both on the layout of this page).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - driver10_hv_stress (at most 3.6 V)
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - schematic
     - 3.365 V
     - 3.336 V
     - 3.526 V
     - 3.545 V
   * - extracted
     - 3.400 V
     - 3.358 V
     - 3.566 V
     - 3.567 V

The drawn block adds 20 to 40 mV of stress at every corner. The rising path of the driver bench at tt is slower on the extracted block, almost wholly in the MN1-off detector and the PCMD gate that follows it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Term at tt
     - Schematic
     - Extracted
   * - detector_ns
     - 1.469 ns
     - 2.742 ns
   * - in3_pcmd_rise_ns
     - 3.092 ns
     - 4.758 ns
   * - pcmd_gp_fall_ns
     - 2.853 ns
     - 2.932 ns
   * - gp_out_ns
     - 4.522 ns
     - 4.508 ns

The extraction puts 26 fF of wiring on SM and 28 fF on MN1_OFF, about as much as the devices and the MIM loads on those nodes, and 104 fF on GN, which runs from MN1 to the detector along the spine at the right edge. Placing the detector devices and XCSM side by side and moving the SM and MN1_OFF tracks next to VSS took detector_ns at tt from 2.823 to 2.742 ns only.
