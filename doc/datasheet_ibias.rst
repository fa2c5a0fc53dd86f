.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

With 10 uA in, the IBIAS pin sits at 0.70 V (ff_085C_1v98) to 0.83 V (ss_n40C_1v62) over the four corners, read by ac_25m and ac_10m (runs [1] ../ci/main/build/signoff/haaxo).
