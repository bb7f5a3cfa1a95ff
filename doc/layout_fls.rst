Floating shifter layout
=======================

The floating shifter (kistack_fls) is drawn by ``layout/kistack_fls.tcl``, a Magic script that places the kit's device generators (``magic::gencell``) and paints the wiring between them, with the shapes, vias, tracks and tie rings of ``layout/channel.tcl``, which the 10 V shifter's script shares. ``make layout`` runs it in batch into ``build/gds/kistack_fls.gds`` and then adds the resistor marker layers with ``layout/gds_fixup.py``. The GDS is built, never committed.

.. image:: plots/fls_layout.png

The plot is drawn from the built GDS through KLayout by ``$PYTHON_EXE doc/plots/plot_layout.py``, which draws every drawn block.

Floorplan
---------

Two rows of devices face one routing channel. The lower row holds the NMOS, the low-domain PMOS and the low-domain MIM capacitors. The upper row holds the floating-domain PMOS, the rhigh dividers and the other MIM capacitors. The channel holds one horizontal Metal4 track for each net that joins the two rows, except the latch nodes. The lower row rises to its tracks on Metal3 and the upper row comes down on Metal5, so the two sets of verticals never meet. A MIM top plate leaves on TopMetal1 to a TopVia1 in a lane beside its capacitor and reaches its track from there.

The three buffer stages stand on the centre line of both rows. The latch core follows on each side of them: the latch PMOS and the kick PMOS above the channel, the clamp NMOS and the level branch's top device below it. Each latch node joins its lower-row terminals on a Metal4 strap under the channel and its upper-row terminals on a strap over it, and crosses the channel once on Metal3 above its clamp drain. The q straps lie 1.5 um further from the channel than the qb straps under it and 1.5 um nearer over it, so both nodes cross the same height. Each kick gate runs on a short Metal4 strap over the channel as well.

Further out, each half holds its divider's upper arm and capacitor, its kick capacitor and restore resistor and its divider's lower arm in the upper row, and its level branch, kick NAND and their capacitors in the lower row. The input inverter and its capacitor stand at the qb end of the lower row and the delay line at the q end, next to the kick NAND that takes most of its taps, so only inb and dly3 cross the block. The delay line's capacitors stand at the q end of the upper row.

Every q-side device of the latch core, the level branches, the kick NAND, the kick paths and the dividers is the mirror image (Magic ``sideways``) of its qb-side twin about the centre line, at the same distance and with the same neighbours. The channel's track order is mirrored about VDD3 as well, so each q-side net and its qb twin run at the same distance from the rail between mirrored neighbours. Only the input inverter and the delay line at the two ends break the mirror.

A VSS shield track runs between successive stages of the delay line and of the buffer, whose opposite edges would otherwise kick each other through their long tracks. The shields stand 0.6 um clear of their neighbours, against 0.25 um between other tracks, because at the normal spacing they more than doubled the load of the delay-line nets.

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

VSS, VDD3 and VHV run in the channel on 2 um Metal4 tracks and GP on a 1 um track. Each port label of VDD3, VHV and GP stands over the source or drain of the last buffer stage, which draws the rails' peak current. VSS is labelled on the centre line and IN at the inner end of its track. The last stage's two gates are bridged above the fingers and leave beside its ring, so that its source and drains reach their tracks on 0.62 um verticals with a column of cuts along each finger.

The middle stage's PMOS is 2 um wide. Its drain takes 8.0 fF of wiring from buf1, whose rise at the start of the GP rise lifted buf2 140 mV above VHV through a 1 um PMOS and put up to 3.605 V on the last buffer NMOS at ff_cold. The 2 um PMOS holds buf2 to 115 mV above VHV at ff_cold. The figures and runs are in the note on the buffer node kicked above VHV.

The FLS bench at ff_cold (``signoff sim signoff/kistack.toml fls --corner ff_cold``, schematic) gives peak currents of 2.62 mA from VHV as GP rises and 1.89 mA into VDD3 as GP falls. With the kit's Magic extraction values (Metal3 to Metal5 0.088 to 0.103 Ohm per square, 9 to 20 Ohm per cut), the path from the VHV label to the buffer PMOS source is 4.6 to 9.2 Ohm, almost all of it in the cuts, and the path from the VDD3 label to the buffer NMOS source, which crosses most of the channel and the straps under it, is 6.2 to 9.7 Ohm. The local drop at the buffer's source is therefore 12 to 24 mV on VHV and 12 to 18 mV on VDD3 for the duration of a GP edge. It is not in the extracted netlist, whose extraction is capacitance only, so it is not covered by the stress rows, and it comes off the 135 mV margin of the buffer and of MP1 while GP moves.

Sizes set by the layout
-----------------------

The generators' output sets a lower limit on two device widths of the schematic. The hv PMOS at 0.3 and 0.4 um and the hv NMOS at 0.35 um come out with source and drain Metal1 below the minimum area, and the 0.3 um PMOS also with Metal1 too close to its gate contact. The kick NAND's holding PMOS are therefore 0.5/0.5 um and the level input devices 0.5/1.8 um, which keep the level current of the earlier 0.35/1.2 um devices at typical. The longer input devices put their gate charge on the floating foot node, which an 8 fF MIM capacitor on each foot now holds.

Extracted shifter
-----------------

The locked row fls_hv_stress runs the FLS bench on the extracted FLS, capacitance only, between the schematic driver and chain (``signoff run signoff/kistack_fls.toml --only spec``). Each figure below is from ``signoff sim signoff/kistack_fls.toml fls --corner CORNER`` on the extracted FLS, and the schematic delays from ``signoff sim signoff/kistack.toml fls --corner CORNER``. GP delays are from PCMD at 50 % to GP at mid-rail, the falling GP edge first.

.. list-table::
   :header-rows: 1

   * - Corner
     - GP delays, extracted
     - GP delays, schematic
     - skew, extracted (limit 1 ns)
     - fls_hv_stress (limit 3.6 V)
     - junction, extracted (limit 0.3 V)
   * - tt
     - 4.52 and 4.39 ns
     - 2.65 and 2.28 ns
     - -0.13 ns
     - 3.421 V
     - 0.121 V
   * - ss_cold
     - 4.21 and 4.07 ns
     - 2.52 and 2.13 ns
     - -0.14 ns
     - 3.266 V
     - 0.131 V
   * - ff_hot
     - 5.34 and 5.22 ns
     - 3.01 and 2.61 ns
     - -0.12 ns
     - 3.560 V
     - 0.095 V

The wiring comes to 762 fF. The latch nodes carry 28 fF (q) and 26 fF (qb) against 52 to 62 fF on the earlier floorplan, which ran them along the channel. The extracted FLS is still 1.7 to 2.6 ns slower than the schematic. The schematic delays were taken with a 1 um buf2 PMOS, and the 2 um PMOS shortens the falling GP delay of the extracted FLS by 0.17 to 0.19 ns. At tt the GP rise spends 0.83 ns from PCMD to the kick gate (0.32 ns on the schematic), 2.40 ns from the kick to the latch flip (1.33 ns) and 1.15 ns in the buffer (0.62 ns). The flip is set by the level current, which discharges q against its devices and wiring, and inb, which gates that current, carries 50 fF of wiring. The extra delay of the GP rise is larger than the schematic's break-before-make margin on the falling output edge (0.66 ns at ff_cold and 0.80 ns at ff_hot in the pulse bench), so the driver's TBBM was lengthened for the drawn floating path (note on TBBM and the drawn FLS). With both blocks drawn, the pulse bench gives a falling dead time of 1.92 ns at ff_cold and 2.18 ns at ff_hot (`signoff sim signoff/kistack.toml pulse --corner ff_cold --out build/y/pulse_ff_cold`, and the same at ff_hot, before the buf2 PMOS was widened). At ff_hot fls_hv_stress is 3.560 V, set by the last buffer NMOS's gate to drain as buf2 is kicked at the start of a GP rise (6790.0 ns). The floorplans and kicks that were tried are recorded in the note on the drawn shifter's wiring load.

Checks
------

The block's own sign-off run judges DRC, LVS and extraction on the GDS that ``make layout`` writes, and its row on the extracted netlist. The table is generated by ``make results`` from that run, and the outline is measured from the same GDS, against a target of 0.02 mm2 for the driver and the FLS together.

.. results: begin kistack_fls_checks (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack_fls.toml` on the sources of revision 728fcca (verdict PASS).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck (drc)
     - pass: no violation
   * - LVS, Magic and netgen (lvs)
     - pass: 55 devices and 5 ports match
   * - extraction, capacitance only (pex)
     - pass: 762.5 fF and 0 resistors of wiring in build/signoff/kistack_fls/netlists/kistack_fls.spice
   * - ``kistack_fls.area_um2``
     - 16241.1
   * - ``kistack_fls.wiring_fF``
     - 762.5
   * - row fls_hv_stress
     - pass: 3.55991 V (at most 3.6) at ff_hot; 3 values from 3.2667 to 3.5599

.. results: end kistack_fls_checks

.. results: begin kistack_fls_outline (generated by doc/plots/pin_table.py, make results; do not edit)

From build/gds/kistack_fls.gds as judged by `signoff run signoff/kistack_fls.toml` on the sources of revision 728fcca: the block measures 196.41 um by 82.69 um, 16241.1 um2.

.. results: end kistack_fls_outline
