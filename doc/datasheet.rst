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

Schematic with estimated wire loads, CMUT load, from the run ``signoff run signoff/kistack.toml`` of this revision. The slow corners use the low rails and the fast corners the high rails.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - Swing, % of VHV
     - 99.8
     - 99.8
     - 99.6
     - 99.8
     - 99.7
     - >= 94
   * - Delay, rising, ns
     - 11.7
     - 12.8
     - 17.3
     - 8.3
     - 11.8
     - <= 30
   * - Delay, falling, ns
     - 9.7
     - 10.3
     - 15.3
     - 6.6
     - 10.2
     - <= 30
   * - Rise time 10 to 90 %, ns
     - 12.0
     - 13.7
     - 18.0
     - 8.4
     - 11.6
     - <= 30
   * - Fall time 90 to 10 %, ns
     - 6.9
     - 6.3
     - 10.8
     - 4.8
     - 8.2
     - <= 30
   * - Width error, ns
     - -1.96
     - -2.42
     - -2.04
     - -1.68
     - -1.62
     - within 8
   * - hv device stress, pulsing, V
     - 3.53
     - 3.44
     - 3.32
     - 3.72
     - 3.77
     - <= 3.6
   * - Junction forward bias, pulsing, V
     - 0.23
     - 0.21
     - 0.19
     - 0.25
     - 0.30
     - <= 0.3
   * - HV current parked low at 125 C, uA
     - 1.88
     - 1.43
     - 1.43
     - 2.62
     - 2.62
     - <= 5 (stretch)

At tt the average power from all rails is 1.51 mW while pulsing continuously, and the delay sigma over 30 mismatch samples is 0.033 ns on the rising edge and 0.024 ns on the falling edge. The stress rows at ff_cold and ff_hot are not met yet and are listed in signoff/pending. Energy per pulse, jitter and the time-of-flight error budget come from the model, which is not built yet.
