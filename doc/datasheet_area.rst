.. Written by doc/datasheet.py from [2] ../ci/main/build/signoff/haaxo_core. Do not edit.

The drawn core takes 66,809 um2 (run [2] ../ci/main/build/signoff/haaxo_core).
