Floating shifter layout
=======================

The floating shifter (kistack_fls) is drawn by ``layout/kistack_fls.tcl``, one Magic script that places the kit's device generators (``magic::gencell``) and paints the wiring between them. ``make layout`` runs it in batch into ``build/gds/kistack_fls.gds`` and then adds the resistor marker layers with ``layout/gds_fixup.py``. The GDS is built, never committed.

.. image:: plots/fls_layout.png

The plot is drawn from the built GDS by ``doc/plots/fls_layout.py`` through KLayout (``$PYTHON_EXE doc/plots/fls_layout.py``).

Floorplan
---------

Two rows of devices face one routing channel. The lower row holds the NMOS and the low-domain MIM capacitors, the upper row the PMOS, the rhigh dividers and the floating-domain MIM capacitors. The channel holds one horizontal Metal4 track for each net that joins the two rows. The lower row rises to its tracks on Metal3 and the upper row comes down on Metal5, so the two sets of verticals never meet. A MIM top plate leaves on TopMetal1 to a TopVia1 in a lane beside its capacitor and reaches its track from there. Each kick gate joins only upper-row cells, so it runs on a short Metal4 strap between the channel and the upper row, where it carries 8 fF of wiring. A VSS shield track runs between successive stages of the delay line and of the buffer, whose opposite edges would otherwise kick each other through their long tracks.

The input inverter, the delay line and the buffer, which both latch halves share, stand on the centre line of both rows, and the kick NAND's PMOS stand next to the latch PMOS. Every q-side device is the mirror image (Magic ``sideways``) of its qb-side twin about that line, at the same distance and with the same neighbours: the latch PMOS, the clamp NMOS, the three devices of each level branch, the kick NAND devices, the kick PMOS, the kick and divider capacitors, the kick restore resistor and both divider arms. The channel's track order is mirrored about VDD3 as well, so each q-side net and its qb twin run at the same distance from the rail between mirrored neighbours.

Each divider arm is a series of equal rhigh unit segments (0.5 x 33.2 um) in one orientation, joined at alternate ends by Metal2, so that both ends come out towards the channel. The upper arms have 8 segments, the lower arms 12 and the kick restore resistors 6. The segments stand 1.4 um apart, so that the EXTBlock which the GDS fix-up draws around each one keeps its 0.31 um spacing to the next.

Wells
-----

Every transistor is drawn with its generator's guard ring, which is tapped on its left side.

.. list-table::
   :header-rows: 1

   * - Devices
     - Well or substrate
     - Tied to
   * - latch, kick and buffer PMOS (floating domain)
     - own N-well each
     - VHV
   * - input inverter, delay line and kick NAND PMOS (low domain)
     - own N-well each
     - VDD3
   * - every NMOS
     - substrate, with a substrate ring each
     - VSS
   * - rhigh segments
     - substrate
     - VSS

Rails and the buffer
--------------------

VSS, VDD3 and VHV run in the channel on 2 um Metal4 tracks and GP on a 1 um track. Each port label of VDD3, VHV and GP stands over the source or drain of the last buffer stage, which draws the rails' peak current, and IN and VSS are labelled on the centre line. The last stage's two gates are bridged above the fingers and leave beside its ring, so that its source and drains reach their tracks on 0.62 um verticals with a column of cuts along each finger.

The FLS bench at ff_cold (``signoff sim signoff/kistack.toml fls --corner ff_cold``, schematic) gives peak currents of 2.62 mA from VHV as GP rises and 1.89 mA into VDD3 as GP falls. With the kit's Magic extraction values (Metal3 to Metal5 0.088 to 0.103 Ohm per square, 9 to 20 Ohm per cut), the path from the VHV label to the buffer PMOS source is 4.2 to 8.7 Ohm, almost all of it in the cuts, and the path from the VDD3 label to the buffer NMOS source, which crosses most of the channel, is 5.2 to 8.5 Ohm. The local drop at the buffer's source is therefore 11 to 23 mV on VHV and 10 to 16 mV on VDD3 for the duration of a GP edge. It is not in the extracted netlist, whose extraction is capacitance only, so it is not covered by the stress rows, and it comes off the 135 mV margin of the buffer and of MP1 while GP moves.

Sizes set by the layout
-----------------------

The generators' output sets a lower limit on two device widths of the schematic. The hv PMOS at 0.3 and 0.4 um and the hv NMOS at 0.35 um come out with source and drain Metal1 below the minimum area, and the 0.3 um PMOS also with Metal1 too close to its gate contact. The kick NAND's holding PMOS are therefore 0.5/0.5 um and the level input devices 0.5/1.8 um, which keep the level current of the earlier 0.35/1.2 um devices at typical. The longer input devices put their gate charge on the floating foot node, which an 8 fF MIM capacitor on each foot now holds.

Extracted shifter
-----------------

The locked row fls_hv_stress runs the FLS bench on the extracted FLS, capacitance only, between the schematic driver and chain (``signoff run signoff/kistack_fls.toml --only spec``). GP delays are from PCMD at 50 % to GP at mid-rail, the falling GP edge first.

.. list-table::
   :header-rows: 1

   * - Corner
     - fls_hv_stress (limit 3.6 V)
     - GP delays, extracted
     - GP delays, schematic
   * - tt
     - 3.421 V
     - 5.22 and 5.16 ns
     - 2.65 and 2.28 ns
   * - ss_cold
     - 3.266 V
     - 4.97 and 4.74 ns
     - 2.52 and 2.13 ns
   * - ff_hot
     - 3.561 V
     - 6.08 and 6.17 ns
     - 3.01 and 2.61 ns

The wiring, 898 fF in all, doubles the FLS delay. Most of it is on the latch nodes (52 to 62 fF each against about 20 fF of devices), which slows the latch's flip under the kick, and on the input and delay-line tracks. The extracted FLS adds 2.6 to 3.6 ns to the GP rise, more than the schematic's break-before-make margin on the falling output edge (0.66 ns at ff_cold and 0.80 ns at ff_hot in the pulse bench), so the falling edge's TBBM does not cover the drawn floating path. No pulse bench has been run on the extracted FLS. A kick of twice the strength was tried and not kept (see the note on the drawn shifter's wiring load).

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit's KLayout deck (``signoff run signoff/kistack_fls.toml --only drc``)
     - clean
   * - LVS, Magic and netgen (``--only lvs``)
     - 55 devices and 5 ports match
   * - extraction, capacitance only (``--only pex``)
     - 898 fF of wiring (``kistack_fls.wiring_fF``)
   * - area (``kistack_fls.area_um2``)
     - 15223 um2, against 0.02 mm2 for the driver and FLS together
   * - fls_hv_stress on the extracted FLS (``--only spec``)
     - met at tt, ss_cold and ff_hot; the spec group still fails on the two pending rows of fls_hv_stress, which nothing fails under any more
