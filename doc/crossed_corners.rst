Crossed corners
===============

The locked corners pair slow devices with the low rails and fast devices with the high rails, and each process extreme with the passives of the same side. The specification's ranges also allow the crossings of these, and each block's bench is run at four of them once, outside the sign-off (``make crossed``, configuration signoff/crossed/kistack_crossed.toml, which includes the project's own, so every row is judged there too):

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD3, VHV
     - VDDL
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 3.465 V, 6.93 V
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 3.135 V, 6.27 V
     - 1.08 V
     - 125 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.135 V, 6.27 V
     - 1.08 V
     - 125 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.465 V, 6.93 V
     - 1.32 V
     - -40 C
     - wcs

ss_cold_high puts the weakest SLS inputs (1.08 V) against the strongest latch and the highest stress rails with slow edges.

.. results: begin crossed
.. results: end crossed
