.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

.. figure:: datasheet_duty_power.png
   :width: 100%

   Clock duty and regulated run power at each corner (runs [1] ../ci/main/build/signoff/haaxo).

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty, 10 / 25 MHz (%)
     - Power, 10 / 25 MHz (uW)
     - Closed-loop gate amplitude, 10 / 25 MHz (Vpp)
   * - tt_027C_1v80
     - 49.9 / 50.8
     - 164.3 / 326.8
     - 0.619 / 0.603
   * - ss_n40C_1v62
     - 51.1 / 51.8
     - 122.4 / 251.4
     - 0.507 / 0.496
   * - ss_085C_1v62
     - 50.4 / 51.0
     - 172.4 / 370.3
     - 0.701 / 0.688
   * - ff_085C_1v98
     - 49.9 / 49.7
     - 240.2 / 459.4
     - 0.713 / 0.698

The logic runs in Icarus in the system benches and draws no supply current there, so power_25m counts its interface cells but not the logic itself. The logic's own flow puts it at 48.8 uW, for about 376 uW in all at 25 MHz and tt.
