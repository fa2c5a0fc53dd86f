.. Written by doc/datasheet.py from [3] build/records/noise_25m. Do not edit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Gate amplitude in the regulated run
     - 0.603 Vpp
   * - Power in R1 (Ps)
     - 33.6 uW
   * - Reference current that holds the regulated bias
     - 4.82 uA
   * - Noise current across the pins at 25 MHz
     - 4.76 pA/sqrt(Hz)
   * - The same as a voltage in series with the arm
     - 2.88 nV/sqrt(Hz)
   * - Noise factor against R1 (F)
     - 9.33 (9.7 dB)
   * - Crystal Q and loaded Q (QL)
     - 21,221 and 10,610
   * - Frequency pushing by the amplifier's current
     - 4.48 Hz/uA (0.179 ppm/uA)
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
     - 492
     - -148.6
     - -116.2
     - -142.7
     - -116.1
   * - 10 kHz
     - 224
     - -152.3
     - -143.0
     - -142.7
     - -139.6
   * - 100 kHz
     - 118
     - -152.4
     - -168.6
     - -142.7
     - -142.2
   * - 1 MHz
     - 59.7
     - -152.4
     - -194.5
     - -142.7
     - -142.2
