.. Printed by tools/record_tables.py from ``make ripple-record`` on commit d242f97-dirty (documents changed only)
   at slow_cold, fast_hot_wcs,
   drawn cells extracted (capacitance only) and other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Record from the ripple's start (s)
     - OUT's shift at the end (mV)
     - Fitted final shift (mV)
     - Time constant (s)
     - Step within the first period (mV)
     - VCM's shift at the end (mV)
     - REF's shift at the end (mV)
   * - slow_cold
     - 2.01
     - +2.734
     - +2.733
     - 0.112
     - -0.145
     - +2.746
     - +2.746
   * - fast_hot_wcs
     - 2.01
     - +2.063
     - +2.062
     - 0.0681
     - -0.213
     - +2.079
     - +2.079
