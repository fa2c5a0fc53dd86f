.. Written by doc/datasheet.py from [5] build/records/overtone_25m.ff_085C_1v98, [6] build/records/overtone_25m.ss_085C_1v62, [7] build/records/overtone_25m.ss_n40C_1v62, [8] build/records/overtone_25m.tt_027C_1v80, [9] build/records/overtone_10m.ff_085C_1v98, [10] build/records/overtone_10m.ss_085C_1v62, [11] build/records/overtone_10m.ss_n40C_1v62, [12] build/records/overtone_10m.tt_027C_1v80. Do not edit.

.. list-table::
   :header-rows: 1

   * - Corner
     - -Re(Z) at 25 MHz (ohm)
     - At 75 MHz (ohm)
     - At 10 MHz (ohm)
     - At 30 MHz (ohm)
   * - tt_027C_1v80
     - 431
     - 54
     - 1,839
     - 236
   * - ss_n40C_1v62
     - 454
     - 57
     - 1,923
     - 249
   * - ss_085C_1v62
     - 375
     - 45
     - 1,598
     - 196
   * - ff_085C_1v98
     - 417
     - 52
     - 1,775
     - 227

Runs [5] build/records/overtone_25m.ff_085C_1v98, [6] build/records/overtone_25m.ss_085C_1v62, [7] build/records/overtone_25m.ss_n40C_1v62, [8] build/records/overtone_25m.tt_027C_1v80, [9] build/records/overtone_10m.ff_085C_1v98, [10] build/records/overtone_10m.ss_085C_1v62, [11] build/records/overtone_10m.ss_n40C_1v62, [12] build/records/overtone_10m.tt_027C_1v80.
