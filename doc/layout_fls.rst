Floating shifter layout
=======================

The floating shifter (kistack_fls) is drawn by ``layout/kistack_fls.tcl``, one Magic script that places the kit's device generators (``magic::gencell``) and paints the wiring between them. ``make layout`` runs it in batch into ``build/gds/kistack_fls.gds`` and then adds the resistor marker layers with ``layout/gds_fixup.py``. The GDS is built, never committed.

.. image:: plots/fls_layout.png

The plot is drawn from the built GDS by ``doc/plots/fls_layout.py`` through KLayout (``$PYTHON_EXE doc/plots/fls_layout.py``).

Floorplan
---------

Two rows of devices face one routing channel. The lower row holds the NMOS and the low-domain MIM capacitors, the upper row the PMOS, the rhigh dividers and the floating-domain MIM capacitors. The channel holds one horizontal Metal4 track for each of the 26 nets. The lower row rises to its tracks on Metal3 and the upper row comes down on Metal5, so the two sets of verticals never meet. A MIM top plate leaves on TopMetal1 to a TopVia1 in a lane beside its capacitor and reaches its track from there.

The input inverter, the delay line and the buffer, which both latch halves share, stand on the centre line of both rows. Every q-side device is the mirror image (Magic ``sideways``) of its qb-side twin about that line, at the same distance and with the same neighbours: the latch PMOS, the clamp NMOS, the three devices of each level branch, the kick NAND devices, the kick PMOS, the kick and divider capacitors, the kick restore resistor and both divider arms. The channel's track order is mirrored about VDD3 as well, so each q-side net and its qb twin run at the same distance from the rail between mirrored neighbours.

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

The FLS bench at ff_cold (``signoff sim signoff/kistack.toml fls --corner ff_cold``, schematic) gives peak currents of 2.62 mA from VHV as GP rises and 1.89 mA into VDD3 as GP falls. With the kit's Magic extraction values (Metal3 to Metal5 0.088 to 0.103 Ohm per square, 9 to 20 Ohm per cut), the path from the VHV label to the buffer PMOS source is 4.2 to 8.7 Ohm, almost all of it in the cuts, and the path from the VDD3 label to the buffer NMOS source, which crosses half the channel, is 4.5 to 7.7 Ohm. The local drop at the buffer's source is therefore 11 to 23 mV on VHV and 9 to 15 mV on VDD3 for the duration of a GP edge. It is not in the extracted netlist, whose extraction is capacitance only, so it is not covered by the stress rows, and it comes off the 135 mV margin of the buffer and of MP1 while GP moves.

Sizes set by the layout
-----------------------

The generators' output sets a lower limit on two device widths of the schematic. The hv PMOS at 0.3 and 0.4 um and the hv NMOS at 0.35 um come out with source and drain Metal1 below the minimum area, and the 0.3 um PMOS also with Metal1 too close to its gate contact. The kick NAND's holding PMOS are therefore 0.5/0.5 um and the level input devices 0.5/1.8 um, which keep the level current of the earlier 0.35/1.2 um devices at typical. The longer input devices put their gate charge on the floating foot node, which an 8 fF MIM capacitor on each foot now holds.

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
     - passes
   * - area (``kistack_fls.area_um2``)
     - 14133 um2
