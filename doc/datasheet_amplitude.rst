.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

.. figure:: datasheet_amplitude.png
   :width: 100%

   abs(Rneg) and the running load of the driven benches against the gate amplitude, coarse and fine levels together, at each corner (runs [1] ../ci/main/build/signoff/haaxo). Each cross marks the bench's reading, where abs(Rneg) crosses R1.
