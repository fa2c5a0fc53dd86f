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
     - 50.3 / 50.5
     - 160.6 / 364.9
     - 0.643 / 0.628
   * - ss_n40C_1v62
     - 50.8 / 51.8
     - 117.2 / 246.1
     - 0.532 / 0.527
   * - ss_085C_1v62
     - 50.7 / 50.5
     - 180.1 / 477.5
     - 0.713 / 0.675
   * - ff_085C_1v98
     - 50.4 / 51.3
     - 242.9 / 562.6
     - 0.721 / 0.695

The logic runs in Icarus in the system benches and draws no supply current there, so power_25m counts its interface cells but not the logic itself. The logic's own flow puts it at 48.8 uW, for about 414 uW in all at 25 MHz and tt.
