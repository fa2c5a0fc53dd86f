.. Written by doc/datasheet.py from [3] build/records/noise_25m. Do not edit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Gate amplitude in the regulated run
     - 0.628 Vpp
   * - Power in R1 (Ps)
     - 36.6 uW
   * - Reference current that holds the regulated bias
     - 4.91 uA
   * - Noise current across the pins at 25 MHz
     - 4.78 pA/sqrt(Hz)
   * - The same as a voltage in series with the arm
     - 2.89 nV/sqrt(Hz)
   * - Noise factor against R1 (F)
     - 9.37 (9.7 dB)
   * - Crystal Q and loaded Q (QL)
     - 21,221 and 10,610
   * - Frequency pushing by the amplifier's current
     - 4.41 Hz/uA (0.177 ppm/uA)
   * - Squarer's own input noise at 25 MHz
     - 22.1 nV/sqrt(Hz)

.. list-table::
   :header-rows: 1

   * - Offset
     - Amplifier current noise (pA/sqrt(Hz))
     - Leeson, white (dBc/Hz)
     - Pushing (dBc/Hz)
     - Squarer (dBc/Hz)
     - Estimate (dBc/Hz)
   * - 1 kHz
     - 520
     - -149.0
     - -115.8
     - -143.0
     - -115.8
   * - 10 kHz
     - 265
     - -152.7
     - -141.7
     - -143.0
     - -139.1
   * - 100 kHz
     - 110
     - -152.7
     - -169.3
     - -143.0
     - -142.6
   * - 1 MHz
     - 60
     - -152.7
     - -194.5
     - -143.0
     - -142.6
