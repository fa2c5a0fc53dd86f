.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo. Do not edit.

At 25 MHz with R1 = 60 ohm the closed-loop amplitude of 0.496 to 0.698 Vpp gives 22.1 uW (ss_n40C_1v62) to 43.7 uW (ff_085C_1v98). At 10 MHz with R1 = 150 ohm the closed-loop amplitude of 0.507 to 0.713 Vpp gives 7.6 uW (ss_n40C_1v62) to 15.1 uW (ff_085C_1v98). The amplitudes come from system_25m and system_10m (runs [1] ../ci/main/build/signoff/haaxo).
