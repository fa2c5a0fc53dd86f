.. Written by doc/datasheet.py from [4] build/records/model_records. Do not edit.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - R1
     - 3 x R1
     - 4 x R1
   * - 25 MHz
     - tt_027C_1v80
     - 0.639 ms
     - 0.923 ms
     - 1.24 ms
   * - 25 MHz
     - ss_n40C_1v62
     - 0.593 ms
     - 0.827 ms
     - 1.05 ms
   * - 25 MHz
     - ss_085C_1v62
     - 0.759 ms
     - 1.24 ms
     - never flags (0.329 Vpp)
   * - 25 MHz
     - ff_085C_1v98
     - 0.669 ms
     - 0.992 ms
     - 1.51 ms
   * - 10 MHz
     - tt_027C_1v80
     - 0.965 ms
     - 1.15 ms
     - 1.28 ms
   * - 10 MHz
     - ss_n40C_1v62
     - 0.899 ms
     - 1.05 ms
     - 1.16 ms
   * - 10 MHz
     - ss_085C_1v62
     - 1.12 ms
     - 1.39 ms
     - 1.6 ms
   * - 10 MHz
     - ff_085C_1v98
     - 1 ms
     - 1.21 ms
     - 1.36 ms

With 4 x R1 the flag never rises at 25 MHz at ss_085C_1v62. Runs [4] build/records/model_records.
