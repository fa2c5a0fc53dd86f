.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo, [2] ../ci/main/build/signoff/haaxo_core, [3] build/records/noise_25m, [4] build/records/model_records, [5] build/records/overtone_25m.ff_085C_1v98, [6] build/records/overtone_25m.ss_085C_1v62, [7] build/records/overtone_25m.ss_n40C_1v62, [8] build/records/overtone_25m.tt_027C_1v80, [9] build/records/overtone_10m.ff_085C_1v98, [10] build/records/overtone_10m.ss_085C_1v62, [11] build/records/overtone_10m.ss_n40C_1v62, [12] build/records/overtone_10m.tt_027C_1v80. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 9 5

   * - Row
     - Limit
     - tt_027C_1v80
     - ss_n40C_1v62
     - ss_085C_1v62
     - ff_085C_1v98
     - Source
     - Run
   * - ``rneg_10m``: \|Rneg\| at the pins, 10 MHz range, C0 = 2 pF, zero-amplitude bias, boost off.
     - at least 600 ohm
     - 1242
     - 1312
     - 1039
     - 1187
     - extracted
     - 1
   * - ``rneg_25m``: \|Rneg\| at the pins, 25 MHz range, C0 = 3 pF, zero-amplitude bias, boost off.
     - at least 240 ohm
     - 366.1
     - 386.4
     - 313.7
     - 352.7
     - extracted
     - 1
   * - ``cload_10m``: Load capacitance between the pins, 10 MHz range, AC.
     - 7.2 to 8.8 pF
     - 7.657
     - 7.962
     - 8.141
     - 7.319
     - extracted
     - 1
   * - ``cload_25m``: Load capacitance between the pins, 25 MHz range, AC.
     - 7.2 to 8.8 pF
     - 7.86
     - 8.161
     - 8.274
     - 7.517
     - extracted
     - 1
   * - ``vpp_10m``: Regulated gate amplitude (peak to peak), 10 MHz range, R1 = 150 ohm, driven bench.
     - 0.4 to 0.9 V
     - 0.6142
     - 0.5055
     - 0.6997
     - 0.714
     - extracted
     - 1
   * - ``vpp_25m``: Regulated gate amplitude (peak to peak), 25 MHz range, R1 = 60 ohm, driven bench.
     - 0.4 to 0.9 V
     - 0.6008
     - 0.4953
     - 0.6876
     - 0.694
     - extracted
     - 1
   * - ``vpp_10m_mismatch``: Regulated gate amplitude, 10 MHz range, fixed-seed mismatch run.
     - 0.4 to 0.9 V
     - 0.5909 to 0.624 (16 samples)
     - 
     - 
     - 
     - extracted
     - 1
   * - ``vpp_25m_mismatch``: Regulated gate amplitude, 25 MHz range, fixed-seed mismatch run.
     - 0.4 to 0.9 V
     - 0.5792 to 0.6116 (16 samples)
     - 
     - 
     - 
     - extracted
     - 1
   * - ``main_10m``: Whole circuit, 10 MHz range: clock after clock_ready against the crystal at 8 pF load.
     - -200 to 200 ppm
     - -26.93
     - -9.696
     - -7.27
     - 12.1
     - extracted
     - 1
   * - ``main_25m``: Whole circuit, 25 MHz range: clock after clock_ready against the crystal at 8 pF load.
     - -200 to 200 ppm
     - 17.37
     - -15.98
     - 2.793
     - 17.96
     - extracted
     - 1
   * - ``main_tt``: Whole circuit on transistors, 25 MHz range, C1 = 5 fF, R1 = 60 ohm: enable to clock_ready from 1 uV at the gate.
     - at most 2 ms
     - 0.7147
     - 
     - 
     - 
     - extracted
     - 1
   * - ``duty_10m``: Clock duty cycle into 100 fF, 10 MHz range.
     - 45 to 55%
     - 49.86
     - 51.09
     - 50.39
     - 49.87
     - extracted
     - 1
   * - ``duty_25m``: Clock duty cycle into 100 fF, 25 MHz range.
     - 45 to 55%
     - 50.76
     - 51.77
     - 51.01
     - 49.73
     - extracted
     - 1
   * - ``power_25m``: Regulated run power, 25 MHz range, R1 = 60 ohm, whole circuit.
     - at most 650 uW
     - 326.8
     - 
     - 
     - 
     - extracted
     - 1
   * - ``loop_10m``: Amplitude-loop stability, 10 MHz range: settled envelope ripple, peak to peak over mean.
     - at most 5%
     - 0.2648
     - 0.2156
     - 1.329
     - 1.207
     - extracted
     - 1
   * - ``loop_25m``: Amplitude-loop stability, 25 MHz range: settled envelope ripple, peak to peak over mean.
     - at most 5%
     - 0.2153
     - 0.1449
     - 2.995
     - 1.483
     - extracted
     - 1
   * - ``bias_startup``: Self-biased blocks from power-up: enable to amplifier bias and squarer bias settled.
     - at most 100 us
     - 11.03
     - 13.65
     - 11.97
     - 10.64
     - extracted
     - 1
   * - ``startup_25m``: Enable to clock_ready, 25 MHz, C1 = 5 fF, R1 = 60 ohm, from 1 uV at the gate (model).
     - at most 2 ms
     - 0.6389
     - 0.593
     - 0.7591
     - 0.6689
     - model
     - 1
   * - ``startup_10m``: Enable to clock_ready, 10 MHz, C1 = 5 fF, R1 = 150 ohm, from 1 uV at the gate (model).
     - at most 5 ms (stretch)
     - 0.9649
     - 0.8994
     - 1.119
     - 1.004
     - model
     - 1
   * - ``model_vpp_10m``: Model against transistors on regulated amplitude, 10 MHz range.
     - at most 10%
     - 3.376
     - 3.321
     - 3.988
     - 4.253
     - model
     - 1
   * - ``model_vpp_25m``: Model against transistors on regulated amplitude, 25 MHz range.
     - at most 10%
     - 1.854
     - 0.7735
     - 2.415
     - 3.36
     - model
     - 1
   * - ``logic_bench``: Start-up logic, self-checking bench around the model: failed checks.
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL
     - 1
   * - ``logic_reset``: Start-up logic, reset test in Icarus: unknown outputs.
     - at most 0
     - 0
     - 
     - 
     - 
     - RTL
     - 1
   * - ``flow_setup``: Start-up logic after the stock flow: worst setup slack, slow and fast corners.
     - at least 0 ns
     - 2.901
     - 
     - 
     - 
     - routed logic
     - 1
   * - ``flow_hold``: Start-up logic after the stock flow: worst hold slack, slow and fast corners.
     - at least 0 ns
     - 0.2145
     - 
     - 
     - 
     - routed logic
     - 1
   * - ``flow_violations``: Start-up logic after the stock flow: routing and antenna violations.
     - at most 0
     - 0
     - 
     - 
     - 
     - routed logic
     - 1
   * - ``core_area``: Area of the drawn core (reported only).
     - reported
     - 66,809
     - 
     - 
     - 
     - drawn
     - 2
   * - ``powerup_ready_low``: CLOCK_READY stays low through the supply ramp with EN tied to VDD and after a late enable.
     - at most 0.2 V
     - 0.00817
     - 0.01149
     - 0.007409
     - 0.005992
     - extracted
     - 1
   * - ``startup_efold``: First five e-folds of the start-up envelope against 2 L1 / (\|Rneg\| - R1) from the boost-on AC figure.
     - at most 5%
     - 0.8396
     - 
     - 
     - 
     - extracted
     - 1
   * - ``cload_run_10m``: Load seen by the crystal at the regulated amplitude, 10 MHz range, from the driven bench.
     - 7.2 to 8.8 pF
     - 8.221
     - 8.691
     - 8.463
     - 7.761
     - extracted
     - 1
   * - ``cload_run_25m``: Load seen by the crystal at the regulated amplitude, 25 MHz range, from the driven bench.
     - 7.2 to 8.8 pF
     - 8.305
     - 8.704
     - 8.53
     - 7.766
     - extracted
     - 1
   * - ``flag_ratio_mismatch``: Amplitude flag's rising threshold over the regulated amplitude, regulator alone, fixed-seed mismatch run.
     - at most 0.8
     - 0.5131 to 0.5613 (16 samples)
     - 
     - 
     - 
     - schematic
     - 1
   * - ``duty_mismatch``: Squarer duty at 0.4 Vpp into 100 fF, fixed-seed mismatch run.
     - 45 to 55
     - 49.85 to 51.72 (16 samples)
     - 
     - 
     - 
     - schematic
     - 1
   * - ``duty_fall``: Squarer duty into 100 fF at the lowest flag fall: 0.19 Vpp drive, 0.184 Vpp at the gate at 25 MHz, under the 0.193 Vpp fall at ss_n40C_1v98.
     - 45 to 55%
     - no figure
     - no figure
     - no figure
     - no figure
     - schematic
     - 
   * - ``duty_fall_mismatch``: Squarer duty into 100 fF at the lowest flag fall (0.19 Vpp drive), fixed-seed mismatch run.
     - 45 to 55%
     - 49.47 to 53.44 (16 samples)
     - 
     - 
     - 
     - schematic
     - 1
   * - ``loop_margin_10m``: Phase margin of the amplitude loop, 10 MHz range: two-pole fit of the envelope after IBIAS steps from 10 to 13 uA, whole circuit.
     - at least 60 deg
     - 84.37
     - 85.2
     - 88.27
     - 86.99
     - extracted
     - 1
   * - ``loop_margin_25m``: Phase margin of the amplitude loop, 25 MHz range: two-pole fit of the envelope after IBIAS steps from 10 to 13 uA, whole circuit.
     - at least 60 deg
     - 74.26
     - 80.5
     - 77.5
     - 76.68
     - extracted
     - 1
