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
     - Each edge is modelled along its own path with every term from a block bench at the same corner.
     - Row model_delay. The model is not built yet, so the row is pending.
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
