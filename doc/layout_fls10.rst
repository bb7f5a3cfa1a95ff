Floating shifter layout of the 10 V pulser
==========================================

The floating shifter of the 10 V pulser (kistack10_fls) is drawn by ``layout/kistack10_fls.tcl``, a Magic script that places the kit's device generators (``magic::gencell``) and paints the wiring between them, in the manner of the 6.6 V shifter (Floating shifter layout) and with the same shapes, vias, tracks and tie rings (``layout/channel.tcl``). ``make layout`` runs it in batch into ``build/gds/kistack10_fls.gds`` and then marks the rhigh segments with ``layout/gds_fixup.py``. The GDS is built, never committed.

.. image:: plots/fls10_layout.png

The plot is drawn from the built GDS through KLayout by ``$PYTHON_EXE doc/plots/plot_layout.py``.

Floorplan
---------

Two rows of devices face one routing channel. The lower row holds every NMOS of the level branches and the latch clamps, and the low-domain logic with its PMOS and MIM capacitors. The upper row holds the floating-domain PMOS, the buffer, the rhigh resistors and the floating-domain MIM capacitors. The channel holds one horizontal Metal4 track for each net that joins the two rows or runs between the halves of the lower row. The lower row rises to its tracks on Metal3 and the upper row comes down on Metal5, so the two sets of verticals never meet. A MIM top plate leaves on TopMetal1 to a TopVia1 in a lane beside its capacitor and reaches its track from there.

The latch core stands on the centre line. In the lower row the two clamps stand side by side, and each level branch continues outwards from its clamp: top device, the two cascodes, the level switch, the pulsed pull-down, the reset device and the foot capacitor, the q branch to the left and the qb branch to the right. In the upper row the two latch PMOS stand side by side, and each half continues outwards with its kick PMOS, kick capacitor and restore resistor, wake capacitor, divider capacitor and divider, then the buffer on the q side, and last the level resistor. The same width as the buffer is left free on the qb side, so that both level resistors stand at the same distance from the centre line.

The low-domain logic stands in the lower row beyond the qb branch, each stage next to its capacitors: the input inverter, the first four delay stages, the kick NAND and its complement, the last two delay stages, and the pull NOR and its complement. dly4 and dly6, which end the kick and the pull, stand next to the gates they drive. dly1, which starts both, runs along the logic.

Inside each level branch the foot, the node between the cascodes and the node under the top device join neighbouring devices on short Metal4 straps on two levels just above the lower row, and never enter the channel. The delay-line nets and the inner nodes of the NAND and NOR run on straps at three levels over the logic in the same way, because wiring on dly2 to dly4 lengthens the kick. The lowest level is kept free over the capacitors, whose cut stacks rise there. inb runs on a strap of its own between the two latch-node straps under the channel. Each latch node joins its lower-row terminals on a Metal4 strap under the channel and its upper-row terminals on a strap over it, and crosses the channel once on Metal3 above its clamp drain. Each kick gate runs on a short Metal4 strap over the channel, between its kick PMOS and its kick capacitor and restore resistor.

.. list-table::
   :header-rows: 1

   * - Channel
     - Value
   * - track heights
     - 14, 0.4 um wide at a 0.65 um pitch
   * - rails (VSS, VDD3, VHV, VHV10)
     - 2 um
   * - GP
     - 1 um
   * - VSS shields
     - 10, 0.6 um clear of their neighbours
   * - channel height
     - 30.1 um

A VSS shield runs between the kick and pull nodes, on both sides of the bias pair and between the buffer stages. The kick nodes kick_q and kick_qb swing in opposite directions, and without the shield between them kick_qb was pushed 0.25 V above VDD3 (note on the FLS10 kick nodes in the channel).

Matching
--------

No cell is flipped, so every device and its twin have one orientation. The pairs stand at the same distance from the centre line with the same kind of neighbour on each side.

.. list-table::
   :header-rows: 1

   * - Pair
     - Placement
   * - latch PMOS xmp_q, xmp_qb
     - side by side on the centre line of the upper row
   * - clamps xmn_clamp_q, xmn_clamp_qb
     - side by side on the centre line of the lower row
   * - level branches (top, cascodes, level switch, pull-down, reset, foot capacitor)
     - outwards from each clamp, device by device at the same distance
   * - kick PMOS, kick capacitors and restore resistors
     - next to each latch PMOS, at the same distance
   * - bias dividers and their capacitors
     - beyond the wake capacitors, at the same distance
   * - level resistors
     - at both ends of the upper row, at the same distance

A q-side net and its qb twin share one track height, because each keeps to its own half of the block, so both see the same neighbours in the channel. The kick PMOS of qb is 6 um wide against 4 um on q, as the schematic has them, and their cells differ only in height.

Every rhigh resistor is a chain of equal unit segments (0.5 um by 33.2 um) in one orientation, 1.4 um apart, joined in series by Metal2 at alternate ends. The segments stand 1.4 um apart, so that the EXTBlock that the GDS fix-up draws around each one keeps its 0.31 um spacing to the next. LVS merges each chain into one resistor, whose length equals exactly (b + 1) times the unit length of its bent schematic device. Both divider arms of a half form one chain of 20 segments, with the bias at the joint after the fifth segment, which lies at the top end and comes down on Metal5 across the segments.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic
     - Segments
     - Merged length
   * - level (xr_lvl_q, xr_lvl_qb)
     - b = 39
     - 40
     - 1328 um
   * - divider, upper arm (xr_up_q, xr_up_qb)
     - b = 4
     - 5
     - 166 um
   * - divider, lower arm (xr_dn_q, xr_dn_qb)
     - b = 14
     - 15
     - 498 um
   * - kick restore (xr_kick_q, xr_kick_qb)
     - b = 9
     - 10
     - 332 um

The kit's rhigh model adds about 0.68 um of length at each bend, which the segments joined by metal do not have. An operating point of the model (ngspice, res_typ, 27 C) gives the segment chains 1.4 % (5 segments) to 1.7 % (40 segments) less resistance than the bent devices. Both arms of a divider move together, so its ratio changes by about 0.2 %.

Wells
-----

Every transistor is drawn with its generator's guard ring, which is tapped on its left side.

.. list-table::
   :header-rows: 1

   * - Devices
     - Well or substrate
     - Tied to
   * - latch, kick and buffer PMOS (floating domain, upper row)
     - own N-well each
     - VHV10
   * - input inverter, delay line, NAND, NOR and complement PMOS (low domain, lower row)
     - own N-well each
     - VDD3
   * - every NMOS, the buffer NMOS in the upper row too
     - substrate, with a substrate ring each
     - VSS
   * - rhigh segments
     - substrate
     - VSS

The upper row holds only VHV10 wells and the lower row only VDD3 wells, so no well on another net stands within 1.8 um of a VHV10 well, and neighbouring cells in a row are 1.8 um apart. The floating-domain nets reach the substrate only through the junctions of their own devices (the drains and sources of the clamps, the top devices and the buffer NMOS) and through the VHV10 wells. Every other floating-domain shape is metal, MIM or rhigh poly on field oxide, and no floating-domain net is carried in diffusion.

Rails and the buffer
--------------------

VSS, VDD3, VHV and VHV10 run in the channel on 2 um Metal4 tracks and GP on a 1 um track. The buffer stands in the upper row, its NMOS beside its PMOS, so that buf1 and buf2 run only a few micrometres into the channel (27.7 and 33.5 fF of wiring). The last stage's gates are bridged above the fingers and leave beside its ring, and its source and drains reach their tracks on 0.62 um verticals with a column of cuts along each finger. The port labels of VHV10, VHV and GP stand over the source of the last stage, which draws the rails' peak current. VDD3 and VSS are labelled on the centre line and IN at the inner end of its track.

The FLS bench on the extracted block at ff_cold (``signoff sim signoff/kistack10_fls.toml fls --corner ff_cold``) gives peak currents of 3.15 mA from VHV10 as GP rises, 4.22 mA into VHV as GP falls and 0.98 mA from VDD3. From the label to the last stage's source the path is one Metal5 drop of about 8 um at 0.62 um width, a column of cuts at the track and three columns along the finger. With the kit's sheet and cut resistances used for the 6.6 V shifter (Floating shifter layout, Rails and the buffer) this is an estimated 4 to 8 Ohm, so the local drop is about 12 to 25 mV during a GP edge. The extraction is capacitance only, so this drop is not in the simulated block.

Extracted shifter
-----------------

The locked row fls10_hv_stress runs the FLS bench on the extracted FLS10, capacitance only, between the schematic 10 V driver and chain. Each extracted figure below is from ``signoff sim signoff/kistack10_fls.toml fls --corner CORNER`` on the layout of this page, and each schematic figure from the same command with ``--schematic``, on otherwise unchanged sources. GP delays are from PCMD at 50 % to GP at mid-rail, the falling GP edge first, and the skew is the rising delay less the falling one.

.. list-table::
   :header-rows: 1

   * - Corner
     - GP delays, extracted
     - GP delays, schematic
     - skew, extracted and schematic
     - fls10_hv_stress, extracted and schematic (limit 3.6 V)
     - junction, extracted and schematic (limit 0.3 V)
   * - tt
     - 5.43 and 5.86 ns
     - 3.08 and 3.48 ns
     - 0.44 and 0.40 ns
     - 3.490 and 3.471 V
     - 0.138 and 0.171 V
   * - ss_cold
     - 5.16 and 6.07 ns
     - 3.09 and 3.63 ns
     - 0.91 and 0.54 ns
     - 3.312 and 3.282 V
     - 0.135 and 0.122 V
   * - ff_cold
     - 3.94 and 4.02 ns
     - 2.12 and 2.37 ns
     - 0.09 and 0.25 ns
     - 3.653 and 3.671 V
     - 0.149 and 0.176 V
   * - ff_hot
     - 6.72 and 6.19 ns
     - 3.31 and 3.66 ns
     - -0.53 and 0.35 ns
     - 3.705 and 3.663 V
     - 0.148 and 0.127 V

The row is met at tt and ss_cold and missed at ff_cold and ff_hot, as it is on the schematic. On the extracted block the worst device is the q kick PMOS, gate to drain, in the short PCMD pulses at both fast corners (8207.8 ns at ff_cold, 8309.5 ns at ff_hot). At that instant at ff_hot the kick gate is still 0.20 V above VHV10 after its kick and q has been cleared to 0.04 V below VHV, against 0.12 V and 0.08 V on the schematic, as the note on the FLS10 short pulses describes. The drawn block is 18 mV under the schematic at ff_cold and 42 mV over it at ff_hot, where its kick lasts longer (3.2 ns against 2.3 ns, note on the FLS10 wiring load). The miss is pending on the schematic, and the circuit is unchanged here.

The drawn FLS10 is 1.7 to 3.4 ns slower than its schematic. At tt the GP fall spends 1.00 ns from PCMD to the kick gate (0.56 ns on the schematic), 2.18 ns from there to q at mid-rail (1.04 ns) and 2.22 ns from q to GP (1.48 ns). The logic row is about 170 um long, and the kick node, the pull nodes and dly1 cross the block from it. The latch nodes carry 36.9 fF (q) and 30.3 fF (qb) of wiring, the bias nodes 23 fF and the pull nodes 41 and 78 fF, and the level branch pulls them with tens of microamps. The skew at ss_cold is 0.91 ns, against the 1 ns limit of the fls_skew row of the 10 V pulser. The floorplans that were tried are recorded in the note on the FLS10 wiring load.

Checks
------

The block's own sign-off run judges DRC, LVS and extraction on the GDS that ``make layout`` writes, and its row on the extracted netlist. The table is generated by ``make results`` from that run, and the outline is measured from the same GDS. LVS fails on the schematic's wire estimate cw_buf12, an ideal capacitor that the 10 V pulser's schematic simulation still needs (note on the FLS10 wire estimate in LVS). Against the schematic without it, 78 devices and 6 ports match.

.. results: begin kistack10_fls_checks (generated by kistack/results.py, make results; do not edit)

From `signoff run signoff/kistack10_fls.toml` on the sources of revision 728fcca (verdict OPEN).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck (drc)
     - pass: no violation
   * - LVS, Magic and netgen (lvs)
     - fail: the schematic holds ideal elements, which can't be drawn: cw_buf12
   * - extraction, capacitance only (pex)
     - pass: 1448 fF and 0 resistors of wiring in build/signoff/kistack10_fls/netlists/kistack10_fls.spice
   * - ``kistack10_fls.area_um2``
     - 39832.0
   * - ``kistack10_fls.wiring_fF``
     - 1448.3
   * - row fls10_hv_stress
     - fail: 3.70551 V (at most 3.6) at ff_hot; 4 values from 3.3118 to 3.7055, 2 outside

.. results: end kistack10_fls_checks

.. results: begin kistack10_fls_outline (generated by doc/plots/pin_table.py, make results; do not edit)

From build/gds/kistack10_fls.gds as judged by `signoff run signoff/kistack10_fls.toml` on the sources of revision 728fcca: the block measures 464.73 um by 85.71 um, 39832.0 um2.

.. results: end kistack10_fls_outline

The block is more than twice the 6.6 V shifter (Floating shifter layout, Checks). The 140 rhigh segments and the MIM capacitors set the length of the upper row, and the low-domain logic, 26 transistors and 12 capacitors, sets the length of the lower row.
