.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

.. figure:: datasheet_loop_step.png
   :width: 100%

   Gate envelope after IBIAS steps from 10 to 13 uA with the loop closed and the boost off, after CLOCK_READY, on the extracted core at each corner (runs [1] ../ci/main/build/signoff/haaxo). The change is taken against the mean over the ripple window before the step (100 us at 25 MHz and 200 us at 10 MHz), and each point is a mean over 16 cycles. The legend gives the phase margin of the two-pole fit.

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - Phase margin (deg)
     - Crossover (krad/s, period)
     - Ripple window (crossover periods)
     - Ripple (%)
     - Drift share
     - Step (%)
   * - 25 MHz
     - tt_027C_1v80
     - 74.3
     - 86.1 (73 us)
     - 1.37
     - 0.22
     - 0.012
     - +3.33
   * - 25 MHz
     - ss_n40C_1v62
     - 80.5
     - 42.2 (149 us)
     - 0.67
     - 0.14
     - 0.377
     - +3.42
   * - 25 MHz
     - ss_085C_1v62
     - 77.5
     - 25.9 (243 us)
     - 0.41
     - 3.00
     - 1.025
     - +4.09
   * - 25 MHz
     - ff_085C_1v98
     - 76.7
     - 35.8 (175 us)
     - 0.57
     - 1.48
     - 0.828
     - +3.86
   * - 10 MHz
     - tt_027C_1v80
     - 84.4
     - 38.7 (162 us)
     - 1.23
     - 0.26
     - 0.132
     - +3.13
   * - 10 MHz
     - ss_n40C_1v62
     - 85.2
     - 39.5 (159 us)
     - 1.26
     - 0.22
     - 0.178
     - +3.21
   * - 10 MHz
     - ss_085C_1v62
     - 88.3
     - 30.5 (206 us)
     - 0.97
     - 1.33
     - 0.533
     - +3.61
   * - 10 MHz
     - ff_085C_1v98
     - 87.0
     - 26.5 (237 us)
     - 0.84
     - 1.21
     - 0.655
     - +3.82
