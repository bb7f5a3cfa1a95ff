Design review
=============

The plan of the pulser was reviewed against the specification before any circuit existed, and again by a second reading of the plan. Each finding below was worked by hand from the process specification (SG13G2 Process Specification, Rev. 1.2, sections 2.4, 2.5 and 2.12) and the kit's model parameters, then fixed in the plan or in the circuit. The last column names the bench or test that covers the finding and, where its part exists, the run that shows it. Figures are from the schematic, in the run ``signoff run signoff/kistack.toml`` recorded in README.md, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Falling edge at ff_cold: OUT still at 6.93 V while MN1 and MN2 pull X2 down. With G3N pinned to VDD3, MN3 sees 4.6 V before it conducts.
     - serious
     - G3N follows OUT through the edge by a compensated divider (k = 0.6) and returns to VDD3 only as OUT crosses VDD3. MN2 and MN3 are 2.5 and 3 times MN1. The PMOS side mirrors this with k = 0.5.
     - Driver bench, peak of each stack device and its instant (``mn1_peak_v`` to ``mp3_peak_v``) at every corner. At ff_cold MN1 to MN3 peak at 3.49, 3.47 and 3.46 V, MP1 and MP2 at 3.58 and 3.48 V, and MP3 at 3.65 V, which is over the limit and pending. Row hv_stress_pulsing at every corner (pending at ff_cold and ff_hot, where the worst device is in the SLS).
   * - R2
     - A clamp on G3N gated from X2 conducts whenever OUT is high, because X2 sits a body-affected threshold below G3N. MN3 then carries 4.5 V for the whole pulse.
     - serious
     - No clamp is gated from X2 or Y2. The clamps MP6 (G3N) and MN6 (G3P) are gated by OUT itself, which is at least 1 V beyond the clamped gate whenever the clamp must be off.
     - Driver bench: ``g3n_high_v`` and ``x2_high_v`` at the end of the 384 ns high phase, 5.55 and 4.49 V at ss_cold and 5.83 and 5.07 V at ff_hot, so G3N is not pulled towards VDD3. The clamp currents are not printed, because the kit's MOS models are subcircuits whose currents are not saved by these benches.
   * - R3
     - MP2's well tied to Y1 is forward-biased by about 0.65 V for 2 ns on every falling edge.
     - serious
     - MP1 and MP2 share the VHV well. Every switch PMOS has its well at VHV or at the highest terminal.
     - Row junction_pulsing at every corner, 0.19 to 0.25 V at four corners and 0.303 V at ff_hot in the SLS (pending). No stack PMOS junction exceeds 0.1 V in the driver bench. The test ``test_pmos_drain_above_its_well_fails_the_junction_limit`` in tests/test_stress.py.
   * - R4
     - A strong MN4 pulls current backwards from OUT through MP3 in the dead time and forward-biases MP3's well.
     - minor
     - MN4 is 2 um, enough to hold Y1 against leakage and the coupling of the Y1-Y2 capacitor.
     - Driver bench ``junction_forward_v``, 0.25 V at ff_cold, set by a NOR gate and not by MP3's well, which stays under 0.1 V. Row junction_pulsing. MN4's current is not printed, for the same reason as the clamp currents under R2.
   * - R5
     - A 100 kOhm divider from an FLS latch node sags the high node by about 1 V and draws 35 to 51 uA from VHV when parked.
     - serious
     - FLS dividers of 1 MOhm or more with MIM compensation, latch PMOS at least three times the divider current.
     - Row fls_high_node of the project's configuration (FLS bench), 60 mV at ff_hot. Stretch row parked_hv_current, 2.62 uA at ff_cold and ff_hot at 125 C.
   * - R6
     - A weak static branch flips the FLS latch slowly and unequally, and the difference of the two GP edges lands in the pulse width.
     - minor
     - Both GP edges start from a falling latch node, and a transient kick path beside the level-driven branch speeds the rising node.
     - Row fls_skew of the project's configuration (FLS bench), 0.18 ns at worst (ss_hot). Row width_error at every corner, -2.42 ns at worst (ss_cold).
   * - R7
     - The delay budget left out the chain, the PCMD gate and TBBM, so the falling edge reaches 24 to 28 ns at ss_hot.
     - serious
     - Each edge is budgeted along its own path, with TBBM built from hv inverters and MIM loads like the floating path.
     - Rows delay_rise and delay_fall at every corner, 17.3 and 15.3 ns at worst (ss_hot). Driver bench ``delay_fall_ns``, 13.4 ns at ss_hot.
   * - R8
     - The model as SLS + FLS + 0.69 RC cannot meet the 10 % agreement row.
     - serious
     - Each edge is modelled along its own path with every term from a block bench at the same corner, and each stack term is split into its gate delay and ln 2 R C with R from the driver bench's edge.
     - Row model_delay at every corner on the model bench, which runs the SLS, chain, driver and pulse benches with the extracted driver and FLS. In the sign-off run on revision 06b2ccd the model's delay is 2.96 to 3.22 % short of the pulser's (worst at ff_hot, rising edge, 18.49 against 19.11 ns), and the figure at each corner is in the datasheet. tests/test_model.py checks the equations against a hand-worked case.
   * - R9
     - With three inverters in the chain, GN is high while IN3 is high and OUT never rises.
     - minor
     - The chain has four stages, and the polarity of every control signal is stated.
     - Row function_tt, met (100 %).
   * - S1
     - The MIM capacitors couple the whole output swing into G3N and G3P, not the half in which the dividers act. At ff_cold G3P is driven below ground, MP3 stays on and MP2 sees about 4.5 V.
     - serious
     - The clamps MP6 and MN6 hold each gate at VDD3 while its divider is idle, and the capacitors are sized with the stack device's own gate capacitance counted in the upper arm.
     - Rows g3p_low, driver_stress and driver_junction of the project's configuration (driver bench) at every corner. G3P stays at or above 1.29 V (ss_hot) and G3N at or below 6.39 V (ff_cold). driver_stress is pending at ff_cold and ff_hot for the reasons in signoff/pending.

Review of the first cut
-----------------------

The first cut of every block was reviewed on its netlists, the pulse and driver waveforms at ff_cold and ss_hot, and each device's worst stress at every corner, and the proposed fixes were read again by a second reviewer. The findings and what was done are below. Every figure names its run, and the state of each row at every corner is in the generated results tables of README.md and the datasheet. Each fix has its note in doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix, as built
     - Covered by
   * - F1
     - At ff_hot the SLS latch node q is driven to -0.30 V as the trigger rises: the latch PMOS sees 3.77 V and the input drain junction 0.303 V.
     - serious
     - The proposed 2 um keepers did not help (q dip 204 mV against 207 mV, qb dip raised to 145 mV, SLS bench at ff_hot), because the dip forms in the next 0.3 ns, while the opposite node falls and q is held by nothing. The latch PMOS went from L 1 to 0.5 um and the latch nodes carry MIM loads (38 fF on q, 54 fF on qb, 14 fF on yb). The 8 um inputs and the trigger edge are unchanged.
     - Rows hv_stress_pulsing and junction_pulsing, and the project rows sls_stress and sls_junction (SLS bench) at every corner. q dips 33 and 44 mV at ff_cold and ff_hot (pulse bench, schematic).
   * - F2
     - The lv row has no static margin at ff, where VDDL is 1.32 V, and the second trigger inverter's output is kicked past it (1.327 V at ff_cold).
     - serious
     - 50 fF MIM loads on a and ab. Three attempts are recorded (50, 100 and 200 fF). The best, 200 fF, gave 1.3214 V at ff_cold and 1.3209 V at ff_hot for 0.8 ns of rising delay, so 50 fF was kept. What remains is the first inverter's output kicked by the trigger edge itself, which no load brings to exactly VDDL.
     - Row lv_stress_pulsing at ff_cold and ff_hot, missed and pending with its analysis (note on the trigger phases).
   * - F3
     - Low-domain nodes overshoot VDD3 on fast edges (up to 3.74 V on the delay line, 3.69 V on the PCMD gate, 3.62 V on the chain).
     - serious
     - One rule for the low domain, given in Kick budget of the low domain: every node's worst kick beyond its rail stays under 60 mV at ff_cold and ff_hot, by sizing each gate for its load and placing a MIM load where a node is held weakly, but not on the FLS kick gates.
     - Rows hv_stress_pulsing and driver_stress at ff_cold and ff_hot. The plot of every node's kick (make kicks) and the tables of the notes on the chain, the driver's low-domain gates and the FLS.
   * - F4
     - During the rail ramp at ss_cold the FLS kick NAND's drain rises 0.317 V above VDD3, coupled from VHV while VDD3 is below every threshold.
     - minor
     - 25 fF MIM loads on kick_q and kick_qb.
     - Row junction_ramp at every corner, 0.127 V at worst (ss_cold, in the driver's PCMD gate, ramp bench, schematic).
   * - F5
     - Block benches load their block with drifted copies of the next stage.
     - minor
     - The FLS bench drives the FLS from a real kistack_driver's PCMD gate into its MP1 and the CMUT model, the chain bench drives a real driver's GN, and the SLS bench a real driver's input.
     - FLS, chain and SLS benches.
   * - F6
     - The FLS bench computes stress by hand from a node list; the SLS and chain benches print figures that no row reads.
     - minor
     - Every bench's stress comes from kistack.stress through its post, over the block under test alone. The SLS and chain benches have rows for their stress, junctions and delays.
     - Project rows fls_stress, fls_junction, sls_stress, sls_junction, sls_delay_rise, sls_delay_fall, nchain_stress, nchain_junction, nchain_delay_rise and nchain_delay_fall. tests/test_post.py.
   * - F7
     - The results tables are typed by hand, differ between README and datasheet, and round a miss into a pass.
     - minor
     - kistack/results.py (make results) writes both from signoff's values.csv, names the run and revision, refuses a run of other sources, and prints as many digits as keep every value on its own side of each bound.
     - tests/test_results.py, and the generated tables.
   * - F8
     - The rise time misses the stretch row at ss_hot (18.0 ns against 15 ns).
     - minor
     - Two recorded attempts. Wider MP2 and MP3 alone gave 17.06 ns and put MP1 at 3.611 V. MP1 of 80 um, MP2 and MP3 of 340 um, G3P resting at 0.4 VDD3 and xcy12 of 0.3 pF give 12.99 ns (pulse bench at ss_hot, schematic) and 13.2 ns on the drawn blocks (sign-off run).
     - Stretch row rise_time_stretch at every corner.
   * - F9
     - No row holds the dead times, and the PCMD gate trips at GN near 1.7 V, so the rising edge's break-before-make is a race.
     - minor
     - GN reaches the PCMD gate through a Schmitt detector whose output rises at GN of 0.23 to 0.33 V, below MN1's threshold (0.42 to 0.67 V) at every corner. TBBM's MIM loads went from 122 to 180 fF on the schematic, and to 260 fF once the drawn FLS proved slower than its schematic (note on TBBM and the drawn FLS).
     - Project rows dead_rise and dead_fall at every corner (minimum 0.5 ns), met with at least 5.78 and 1.90 ns (ff_cold) in the sign-off run on the drawn blocks. The driver bench prints mn1_vth_v and gn_trip_v.
   * - F10
     - MP3's own N-well puts about 45 fF from Y2 to the substrate, which capacitance extraction does not give.
     - minor
     - LVS refuses an ideal capacitor in the schematic, so the schematic names the estimate in a comment only. The driver's layout script adds it (cwell_y2, 45 fF) to the netlist it extracts, and that netlist is what is signed off, through the extracted key of both configurations.
     - Driver bench and row driver_hv_stress on the drawn driver, and every row of the pulser, which is judged on that netlist.
   * - F11
     - VDD3 carries 1 to 2 mA of edge current, and a drop at the driver comes off the 135 mV margin.
     - minor
     - VDD3 runs on the top metals with VHV, VSS and OUT. The drops at peak current, computed from the drawn widths, are 8.7 to 13.4 mV on VDD3, 20.6 to 36.3 mV on VSS at MN1, 17.8 to 29.2 mV on VHV at MP1 and 13 to 25 mV on OUT in the driver, and 11 to 23 mV on VHV and 9 to 15 mV on VDD3 at the FLS buffer.
     - The layout notes of the driver and of the FLS. Capacitance-only extraction does not put these drops in any simulation, so no row covers them.

Review of the 10 V plan
-----------------------

The section of the plan on the fourth stack was read by one more reviewer against the specification and the plan alone, by hand from the kit's model files. Each finding below was fixed in the plan before the 10 V blocks were built, and the table gives the fix as built. Figures are from the sign-off run of the 10 V pulser, ``signoff run signoff/kistack10.toml``, which simulates every block from its schematic with estimated wire loads, on the sources of revision 6dc662c. The generated table of every row at every corner is in the datasheet, from the later run it names.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix, as built
     - Covered by
   * - V1
     - MN4 in an isolbox whose isolation well sits on VHV10 puts all of VHV10 across the isolbox's inner junction while OUT is low, above its 9.25 V rating at -40 C.
     - serious
     - MN4's p-well is on its own source X3 and the isolation well on its own drain OUT, so the inner junction carries only MN4's drain-source voltage and the well edge carries OUT against the substrate. Without the body effect MN4's threshold stays near 0.7 V. A MIM load on X3 keeps the isolation well's coupling from carrying X3 up past G4N (note on the isolbox and X3).
     - Rows junction_reverse_pulsing, junction_reverse_ramp, junction_reverse_parked and junction_reverse_shortpulse at every corner, worst 87.1 % at ff_cold, on the n+ drain of an FLS10 buffer NMOS at VHV10, and the driver bench's row driver_junction_reverse. The planted fault ties the isolation well to VHV10, and that row catches it.
   * - V2
     - MP2 in MP1's well with Y1 left to settle while OUT is low carries 3.69 V static at ff through its body effect.
     - serious
     - A hold NMOS gated by GP (xmn_hy1, 32 um) keeps Y1 at VHV while MP1 is off. MP2 then sits in its own well on Y1, because in MP1's well its body effect put 4.14 V on it at the start of the rising edge at ff_cold (note on MP2's edge start). MP2 is twice MP3, so that Y2's lead over Y1 on the falling edge keeps MP2's drain junction under 0.3 V.
     - Driver bench peak of each stack device: MP2 3.476 V at ff_cold and 3.540 V at ff_hot. Row hv_stress_pulsing, met at every corner.
   * - V3
     - The rising delay budget of 23 ns on the schematic at ss_hot leaves nothing for the wiring of the drawn blocks.
     - serious
     - The detector and PCMD gate are faster (detector_ns, GN at MN1's threshold to PCMD, 2.31 ns at ss_hot against 3.27 ns with the 6.6 V sizes), and the chain drives GN down harder. The rising delay is 20.70 ns at ss_hot on the schematic against the 20.5 ns budget, and the rising dead time 6.74 ns there.
     - Row delay_rise at every corner; driver bench figures detector_ns and gn_trip_v.
   * - V4
     - The FLS10 kick gates rest on VHV10, so the rail ramp couples three times VDD3 into the kick NAND's drain and forward-biases it.
     - serious
     - 100 fF MIM loads on both kick nodes.
     - Row junction_ramp: the kick nodes are not the worst junction at any corner. The row is missed at G3N's clamp in the driver (pending, below).
   * - V5
     - A static level branch of the 6.6 V FLS's size draws 0.48 mW from VHV in FLS10 and misses the parked stretch row 14 times.
     - serious
     - The level branches only hold the state (about 0.5 uA through a 4 MOhm rhigh), and the flip is done by pulsed pull-downs and kicks from one delay line (notes on the FLS10 level branch and pull length). FLS10 draws 34 uW from its rails while pulsing at tt (driver bench, gp_drive_mw).
     - Row power at tt, 2.85 mW. The parked stretch row is missed at 6.4 to 12.0 uA, but from the driver's PMOS tap divider, not from FLS10.
   * - V6
     - Clamps of the 6.6 V kind cannot serve two taps: a clamp gated by OUT that holds G4N at VDD3 sees 6.9 V.
     - minor
     - a = 0.5 on both sides and clamps span by span: G4N onto G3N gated by OUT, G3N onto VDD3 gated by G4P, G3N onto G3P gated by G4N while OUT is high, and the mirror on the PMOS side (note on the tap clamps).
     - Driver bench stress, 3.556 V at ff_cold and 3.553 V at ff_hot over every device of the bench.
   * - V7
     - MN4 reaches 3.63 V at the start of the falling edge at ff_cold with b = 0.85.
     - minor
     - The isolbox removes MN4's body effect, which the finding assumed, so the edge-start voltage moves onto MN3 instead: with b = 0.9 MN3 reached 3.596 V at ff_hot. b is 0.85 on the NMOS side and 0.9 on the PMOS side.
     - Driver bench peaks at ff_cold: MN4 3.466 V, MN3 3.469 V.
   * - V8
     - If only MN1 and MP1 grow, MP2 still limits the rise to about 20 ns at ss_hot.
     - minor
     - Every stack device is about 4/3 of its 6.6 V counterpart or more: MN1 54, MN2 135, MN3 and MN4 160, MP1 105, MP2 900, MP3 and MP4 450 um.
     - Stretch row rise_time at ss_hot, 12.9 ns against 15 ns.

Review of the drawn pulser
--------------------------

The drawn and extracted 6.6 V pulser, its model and its datasheet were reviewed on a clean-clone CI run and as a new user meets the project.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix, as built
     - Covered by
   * - D1
     - Nothing held a junction's reverse bias or a MIM's voltage against its rating.
     - serious
     - kistack.stress measures each junction's worst reverse bias as a share of its breakdown and each MIM's worst voltage as a share of its rating, from the process specification's figures and the kit's isolbox model where the specification gives none (note on device ratings). Project rows at 90 % in both pulsers.
     - Rows junction_reverse_* and mim_voltage_* on the pulse, ramp, parked and short-pulse benches at every corner, both pulsers; tests in tests/test_stress.py with known answers in both orders and garbled inputs. The 6.6 V pulser's worst is about 59 % and 35 %.
   * - D2
     - The drawn 6.6 V pulser's rising delay is 29.13 ns of 30 at ss_hot.
     - serious
     - Rides with the drawing of the 10 V blocks, whose detector and PCMD gate are built faster (V3) so that the lesson carries back.
     - Rows delay_rise and dead_rise at ss_hot, next work.
   * - D3
     - make pulse failed on a fresh clone, the plots' requirement was not named, and make signoff ran one configuration of three.
     - minor
     - Every simulation target draws the blocks first, make signoff runs every configuration as CI does, doc/plots/requirements.txt names matplotlib, and the README has a table of what each target runs.
     - make setup and make pulse on a fresh clone with an empty HOME, exit 0, on revision 6aa4315.
   * - D4
     - A layout page quoted a figure that the sign-off run did not give.
     - minor
     - Each layout page takes its checks, its rows and its outline from the block's own sign-off run and its GDS, written by ``make results`` (kistack.results --layout and doc/plots/pin_table.py), in place of figures written by hand.
     - The generated blocks of the three layout pages; tests in tests/test_results.py. The 10 V driver's page comes with its drawing.
   * - D5
     - At ss_cold with the high rails the drawn FLS's last buffer NMOS reaches 3.602 V.
     - minor
     - FLS10's buffer carries the 8 fF of buf1 to buf2 wiring as an estimate in its schematic and halves buf1 (note on the FLS10 buffer kick). The 6.6 V FLS is mended with the drawing of the 10 V blocks.
     - make crossed, next work.
   * - D6
     - OUT creeps up by about 0.4 V in the rising dead time, unexplained.
     - minor
     - The middle-node holds pre-charge OUT from VDD3 through the stack, and it is kept on purpose (note on the dead-time pre-charge). The pulse and driver benches print how far OUT moves in each dead time.
     - Figures out_dead_rise_v and out_dead_fall_v: 0.369 and 0.341 V on the drawn 6.6 V pulser at tt, 0.74 and 0.63 V on the 10 V pulser at tt.
   * - D7
     - The results tables named the checkout's revision and left the measures out of their input check.
     - minor
     - Each run's sources are stamped before it (make signoff, make schematic and CI), and the tables name the stamped revision and refuse a run whose circuits, benches, measures, configurations or pending list have changed.
     - tests/test_results.py.
   * - D8
     - Trigger pulses shorter than the pulser's own path overstress the FLS and the PCMD gate.
     - serious
     - A short-pulse bench in both pulsers (1 to 40 ns, alone and 10 ns after a normal pulse). FLS10 cannot overlap its setting kick and its clearing pull, and stretches a short pulse rather than swallowing it. The 6.6 V pulser's fix needs its drawn FLS and driver changed and rides with D2 and D5.
     - Rows shortpulse_hv_stress and shortpulse_junction at every corner, both pulsers, pending with their figures.
   * - D9
     - Rail orders other than the joint ramp were never run.
     - minor
     - Rides with the drawing of the 10 V blocks.
     - Next work.
   * - D10
     - The parked bench measured VHV alone, while VDD3 carries most of the parked draw.
     - minor
     - The parked bench prints every rail's current, and the datasheet gives them for both pulsers.
     - Parked bench, every corner and at 125 C.
   * - D11
     - The datasheet omitted power-down, fast power-up, VHV above twice VDD3, the crossed stress miss and the drawn 10 V pulser's slower rise.
     - minor
     - Stated where a reader looks; the miss is pending.
     - Reading the datasheet.

Review of the 10 V schematic
----------------------------

The 10 V pulser on its schematics was reviewed on its netlists, its waveforms at tt and ff_cold, a clean-clone CI run and the pending list. Each row gives the fix as built and the run that covers it. Figures are from single benches at single corners (``signoff sim signoff/kistack10.toml BENCH --corner CORNER``) on the revision that the notes name, and the generated tables of README.md and the datasheet give every row at every corner from the last CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - #
     - Failing case
     - Severity
     - Fix, as built
     - Covered by
   * - W1
     - G3N's clamp xmp_cn3 forward-biases its source into its well on G3N in the ramp (0.580 V at ss_cold) and after a short pulse (0.373 V at tt), and other PMOS with their wells on a moving node may do the same.
     - serious
     - Every PMOS whose source and drain change order was found in the ramp, short-pulse, pulse, driver and parked benches (note on the PMOS whose source and drain change order). G3N's capacitors return to VHV, which leads VDD3 in the ramp, and grow to 4 pF; the Y1 hold is held to 24 um, so Y2 no longer runs over MP2's well. Well selectors were tried on xmp_cn3 and MP2 and not kept. xmp_cn4 keeps a crossover of 0.267 V in the ramp at ss_cold, under the row.
     - Rows junction_ramp (at most 0.267 V, ss_cold) and shortpulse_junction (at most 0.257 V, tt), met at every corner. The fix assumes that VHV rises with or ahead of VDD3; other rail orders ride with W5.
   * - W2
     - FLS10's kick gates come back above VHV10 after a kick, and the kick PMOS reach 3.671 V (fls_stress, ff_cold) and 3.819 V (shortpulse_hv_stress, ff_hot).
     - serious
     - Four bounds on the kick gates were tried and none kept (note on the FLS10 kick gates above VHV10). The attempts showed that at ff_cold the worst device is the latch PMOS after a short pulse that leaves the latch part way, which no kick-gate bound reaches, and that a bound must act on the return edge of its own kick and be released before the next.
     - Rows fls_stress and shortpulse_hv_stress, pending with their figures; the locked row fls10_hv_stress of the drawn FLS10 misses at the same corners (3.705 V at ff_hot).
   * - W3
     - G4P's clamp xmn_cp4 sees 3.627 V gate to source at ss_cold after a short pulse.
     - serious
     - The G4P follower xmn_dp4 grows from 8 to 32 um, so G4P and G3P follow OUT down after a short pulse (note on G4P and G3P behind OUT after a short pulse).
     - Row shortpulse_hv_stress at ss_cold, 3.424 V. At ff the driver's G3P clamp xmn_cp3 reaches 3.639 V (ff_hot) under FLS10's kick PMOS, pending.
   * - W4
     - The drawn 6.6 V pulser fails its short-pulse rows.
     - serious
     - Rides with the redrawing of the 6.6 V core.
     - Next work.
   * - W5
     - No rail order other than the joint ramp has been run.
     - minor
     - Rides with the redrawing of the 6.6 V core.
     - Next work.
   * - W6
     - CI nears 30 minutes, and drawn blocks simulate more slowly.
     - minor
     - Every bench caps its transient step at 0.5 ns (0.25 ns in the SLS and chain benches) in place of the print step, which took a third to a half of the CPU time and moved no figure by more than 0.03 ns or 6 mV in paired runs at one corner. No row, corner or sample was dropped.
     - ``bash .ci/run`` in a fresh clone of revision f32b094, with the 10 V driver and FLS10 drawn and the 10 V model bench: 14 min 21 s on 8 cores and 100.4 CPU-minutes, against 44 min 47 s and 342 CPU-minutes on revision 858eff6 before the change.
   * - W7
     - The datasheet's 10 V rows cited a budget outside the project's documents.
     - minor
     - Both pulsers' delay and power budgets are given in `Delay and power budgets <budgets.rst>`_, and the block rows cite it.
     - Reading the datasheet and the configurations.
   * - W8
     - The 10 V power was not given line by line.
     - minor
     - The driver bench measures the dividers' power against rhigh units biased at the corner and estimates each group of capacitors, the SLS bench gives its power at 1.25 MHz, and ``make results`` writes every line at tt into the datasheet, each with its bench.
     - The datasheet's power table of the 10 V pulser, from the sign-off run.

