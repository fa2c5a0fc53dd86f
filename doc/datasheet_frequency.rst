.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Read from the run (ppm)
     - Trapezoidal rule's share (ppm)
     - Circuit (ppm)
   * - 25 MHz
     - tt_027C_1v80
     - -180.14
     - -197.50
     - +17.37
   * - 25 MHz
     - ss_n40C_1v62
     - -212.86
     - -196.88
     - -15.98
   * - 25 MHz
     - ss_085C_1v62
     - -196.13
     - -198.92
     - +2.79
   * - 25 MHz
     - ff_085C_1v98
     - -178.88
     - -196.84
     - +17.96
   * - 10 MHz
     - tt_027C_1v80
     - -115.23
     - -88.30
     - -26.93
   * - 10 MHz
     - ss_n40C_1v62
     - -97.72
     - -88.02
     - -9.70
   * - 10 MHz
     - ss_085C_1v62
     - -95.64
     - -88.37
     - -7.27
   * - 10 MHz
     - ff_085C_1v98
     - -76.08
     - -88.18
     - +12.10

Runs [1] ../ci/main/build/signoff/haaxo.
