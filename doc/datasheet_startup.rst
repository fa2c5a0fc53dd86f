.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

.. figure:: datasheet_startup.png
   :width: 100%

   Gate amplitude from enable at tt_027C_1v80, read a crystal period at a time (runs [1] ../ci/main/build/signoff/haaxo). The transistor run closes the crystal's arm once the bias has settled and kicks it to about 0.987 uV. Its curve is drawn from the bias settling time, as ready_ms counts it. Past the first e-folds the run takes steps of T/6.7, which read the envelope about 7% low.
