.. Written by doc/datasheet.py from [1] ../ci/main/build/signoff/haaxo, [2] ../ci/main/build/signoff/haaxo_core, [3] build/records/noise_25m, [4] build/records/loop_step_25m, [5] build/records/loop_step_10m. Do not edit.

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
     - 1256
     - 1324
     - 1051
     - 1204
     - extracted
     - 1
   * - ``rneg_25m``: \|Rneg\| at the pins, 25 MHz range, C0 = 3 pF, zero-amplitude bias, boost off.
     - at least 240 ohm
     - 368.3
     - 388.4
     - 315.5
     - 355.3
     - extracted
     - 1
   * - ``cload_10m``: Load capacitance between the pins, 10 MHz range, AC.
     - 7.2 to 8.8 pF
     - 7.846
     - 8.157
     - 8.285
     - 7.509
     - extracted
     - 1
   * - ``cload_25m``: Load capacitance between the pins, 25 MHz range, AC.
     - 7.2 to 8.8 pF
     - 7.931
     - 8.234
     - 8.328
     - 7.589
     - extracted
     - 1
   * - ``vpp_10m``: Regulated gate amplitude (peak to peak), 10 MHz range, R1 = 150 ohm, driven bench.
     - 0.4 to 0.9 V
     - 0.7372
     - 0.654
     - 0.8117
     - 0.7835
     - extracted
     - 1
   * - ``vpp_25m``: Regulated gate amplitude (peak to peak), 25 MHz range, R1 = 60 ohm, driven bench.
     - 0.4 to 0.9 V
     - 0.7145
     - 0.6504
     - 0.7921
     - 0.7756
     - extracted
     - 1
   * - ``vpp_10m_mismatch``: Regulated gate amplitude, 10 MHz range, fixed-seed mismatch run.
     - 0.4 to 0.9 V
     - 0.7206 to 0.7414 (16 samples)
     - 
     - 
     - 
     - extracted
     - 1
   * - ``vpp_25m_mismatch``: Regulated gate amplitude, 25 MHz range, fixed-seed mismatch run.
     - 0.4 to 0.9 V
     - 0.7058 to 0.7193 (16 samples)
     - 
     - 
     - 
     - extracted
     - 1
   * - ``main_10m``: Whole circuit, 10 MHz range: clock after clock_ready against the crystal at 8 pF load.
     - -200 to 200 ppm
     - -37.1
     - -46.6
     - -37.26
     - -20.53
     - extracted
     - 1
   * - ``main_25m``: Whole circuit, 25 MHz range: clock after clock_ready against the crystal at 8 pF load.
     - -200 to 200 ppm
     - -35.82
     - -45.79
     - -32.46
     - -11.95
     - extracted
     - 1
   * - ``main_tt``: Whole circuit on transistors, 25 MHz range, C1 = 5 fF, R1 = 60 ohm: enable to clock_ready from 1 uV at the gate.
     - at most 2 ms
     - 0.7113
     - 
     - 
     - 
     - extracted
     - 1
   * - ``duty_10m``: Clock duty cycle into 100 fF, 10 MHz range.
     - 45 to 55%
     - 50.33
     - 50.78
     - 50.75
     - 50.43
     - extracted
     - 1
   * - ``duty_25m``: Clock duty cycle into 100 fF, 25 MHz range.
     - 45 to 55%
     - 50.48
     - 51.79
     - 50.47
     - 51.28
     - extracted
     - 1
   * - ``power_25m``: Regulated run power, 25 MHz range, R1 = 60 ohm, whole circuit.
     - at most 650 uW
     - 364.9
     - 
     - 
     - 
     - extracted
     - 1
   * - ``loop_10m``: Amplitude-loop stability, 10 MHz range: settled envelope ripple, peak to peak over mean.
     - at most 5%
     - 0.2134
     - 0.2239
     - 0.4989
     - 0.3813
     - extracted
     - 1
   * - ``loop_25m``: Amplitude-loop stability, 25 MHz range: settled envelope ripple, peak to peak over mean.
     - at most 5%
     - 0.8129
     - 0.357
     - 2.751
     - 2.232
     - extracted
     - 1
   * - ``bias_startup``: Self-biased blocks from power-up: enable to amplifier bias and squarer bias settled.
     - at most 100 us
     - 10.82
     - 13.58
     - 11.87
     - 10.72
     - extracted
     - 1
   * - ``startup_25m``: Enable to clock_ready, 25 MHz, C1 = 5 fF, R1 = 60 ohm, from 1 uV at the gate (model).
     - at most 2 ms
     - 0.6402
     - 0.5992
     - 0.772
     - 0.6701
     - model
     - 1
   * - ``startup_10m``: Enable to clock_ready, 10 MHz, C1 = 5 fF, R1 = 150 ohm, from 1 uV at the gate (model).
     - at most 5 ms (stretch)
     - 0.9977
     - 0.9381
     - 1.286
     - 1.036
     - model
     - 1
   * - ``model_vpp_10m``: Model against transistors on regulated amplitude, 10 MHz range.
     - at most 10%
     - 0.5425
     - 2.99
     - 1.877
     - 2.59
     - model
     - 1
   * - ``model_vpp_25m``: Model against transistors on regulated amplitude, 25 MHz range.
     - at most 10%
     - 2.24
     - 2.94
     - 2.206
     - 0.05602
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
     - 0.8371
     - 
     - 
     - 
     - extracted
     - 1
   * - ``cload_run_10m``: Load seen by the crystal at the regulated amplitude, 10 MHz range, from the driven bench.
     - 7.2 to 8.8 pF
     - 8.196
     - 8.571
     - 8.58
     - 7.907
     - extracted
     - 1
   * - ``cload_run_25m``: Load seen by the crystal at the regulated amplitude, 25 MHz range, from the driven bench.
     - 7.2 to 8.8 pF
     - 8.144
     - 8.608
     - 8.435
     - 7.785
     - extracted
     - 1
   * - ``flag_ratio_mismatch``: Amplitude flag's rising threshold over the regulated amplitude, regulator alone, fixed-seed mismatch run.
     - at most 0.8
     - 0.4921 to 0.5402 (16 samples)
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
   * - ``loop_margin_10m``: Phase margin of the amplitude loop, 10 MHz range: slope of \|Rneg\| at R1 and the circuit's own response to the fine steps, driven bench. Open in ``signoff/pending``.
     - at least 60 deg
     - no figure
     - no figure
     - no figure
     - no figure
     - extracted
     - 
   * - ``loop_margin_25m``: Phase margin of the amplitude loop, 25 MHz range: slope of \|Rneg\| at R1 and the circuit's own response to the fine steps, driven bench. Open in ``signoff/pending``.
     - at least 60 deg
     - no figure
     - no figure
     - no figure
     - no figure
     - extracted
     -
