.. Printed by tools/record_tables.py from ``make psrr-sweep`` on commit d242f97-dirty (documents changed only)
   at tt, slow_cold, fast_hot, slow_hot, fast_hot_wcs,
   drawn cells extracted (capacitance only) and other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 Hz (dB)
     - 50 Hz (dB)
     - 1 kHz (dB)
     - 1 MHz (dB)
     - Worst of the sweep (dB)
     - OUT against VCM, worst of the sweep (dB)
   * - tt
     - 10.7
     - 57.4
     - 47.7
     - 41.7
     - 10.7 at 1 Hz
     - -4.5 at 158 kHz
   * - slow_cold
     - 11.4
     - 45.3
     - 47.4
     - 41.7
     - 11.4 at 1 Hz
     - -7.0 at 158 kHz
   * - fast_hot
     - 10.1
     - 46.9
     - 46.7
     - 41.8
     - 10.1 at 1 Hz
     - -1.8 at 158 kHz
   * - slow_hot
     - 10.8
     - 61.9
     - 47.8
     - 40.9
     - 10.8 at 1 Hz
     - -2.1 at 158 kHz
   * - fast_hot_wcs
     - 10.3
     - 54.0
     - 46.0
     - 42.5
     - 10.3 at 1 Hz
     - -4.7 at 141 kHz
