.. Written by doc/datasheet.py from [4] build/records/loop_step_25m, [5] build/records/loop_step_10m. Do not edit.

.. figure:: datasheet_loop_step.png
   :width: 100%

   Envelope of the gate after IBIAS steps from 10 to 11 uA with the loop closed, boost off, at ss_085C_1v62 (runs [4] build/records/loop_step_25m, [5] build/records/loop_step_10m). Envelope before the step: 0.709 Vpp at 25 MHz, 0.722 Vpp at 10 MHz. The pale trace is each cycle, the dark one a mean over 16 cycles.
