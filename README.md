# Haaxo

Haaxo is a Pierce crystal oscillator macro for SKY130 on 1.8 V devices. It turns an external AT-cut fundamental-mode crystal into the reference clock of a network or optical-link chip, in a 10 MHz or a 25 MHz range with an 8 pF load. A single NMOS amplifier with a PMOS current-source load starts the crystal with several times the negative resistance it needs, and a Vittoz amplitude regulator then pulls the bias down until the gate swings about 0.6 Vpp, so the crystal is never overdriven and the regulated run stays at a few hundred microwatts. Start-up logic boosts the amplifier on enable and raises CLOCK_READY once the amplitude has been flagged, counted and handed over to regulation.

```
        IBIAS (10 uA in)                    EN   RANGE
           |                                 |     |
   +-------v--------------------+   bias_ok  |     |
   | bias: NMOS diode, PMOS     |------------+-----|-------------+
   | diode less the cut, unit   |<-- boost units --|--------+    |
   | mirror (range, boost)      |<-----------------+        |    |
   +---+---------------^--------+                           |    |
       | pbias          | cut                               |    |
   +---v-------+   +----+--------------+   amp_ok   +-------+----v-----+
XO-| amplifier |   | regulator         |----------->| control (SV)     |
   | NMOS gm,  |   | Vittoz detector,  |            | sync, count,     |--> CLOCK_READY
XI-| PMOS load |   | filter, flag      |            | boost step-down  |
   +--+-----+--+   +--^----------------+            +-----^------------+
      |     |         | XI through an attenuator          | CLK
     C3    C2         |                             +-----+------+
  (MIM + gate-on-VDD NMOS)                    XI -->| squarer    |--> CLK
                                                    +------------+
```

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 99eeaa2 on 2026-12-25, with an empty HOME, which ran `signoff run` on `signoff/haaxo.toml` and `signoff/haaxo_core.toml`. It took 24.5 minutes of wall time on 8 cores and 137 CPU-minutes (135.7 user, 1.5 system), and its longest run (`startup_tt`) took 9.3 minutes. The core was drawn, and every row whose source reads "extracted" was simulated on its extraction (capacitance only, with the parallel fingers merged by `layout/merge_fingers.py`); the squarer and the logic's interface cells are schematics there too. The regulator and the squarer benches simulate their block's schematic alone. The model's rows come from `model/haaxo_model.sv` in Icarus, whose parameters the same run simulated on the extracted core at each corner. `signoff/haaxo_core.toml` ended SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, LVS matched, `core_rneg_25m` met at every corner and the planted layout fault caught. `signoff/haaxo.toml` ended SIGNOFF OPEN: the two loop-margin rows failed and are listed in `signoff/pending`, and its three planted faults were caught. "Worst" is the figure nearest its limit over the four corners (tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_085C_1v98). `doc/datasheet.rst` gives every row at every corner from the same run.

| Row | Bench | Source | Limit | tt_027C_1v80 | Worst | Worst at |
|---|---|---|---|---|---|---|
| Start-up to CLOCK_READY, 25 MHz (startup_25m) | model_25m | model | at most 2 ms | 0.640 ms | 0.772 ms | ss_085C_1v62 |
| Start-up to CLOCK_READY, 10 MHz, R1 = 150 ohm (startup_10m, stretch) | model_10m | model | at most 5 ms | 0.998 ms | 1.286 ms | ss_085C_1v62 |
| Model against transistors, regulated amplitude, 10 MHz (model_vpp_10m) | model_10m | model and extracted | at most 10% | 0.54% | 2.99% | ss_n40C_1v62 |
| Model against transistors, regulated amplitude, 25 MHz (model_vpp_25m) | model_25m | model and extracted | at most 10% | 2.24% | 2.94% | ss_n40C_1v62 |
| Start-up to CLOCK_READY on transistors, 25 MHz (main_tt) | startup_tt | extracted | at most 2 ms | 0.711 ms from 1.01 uV, a late bound (the growth past the checked e-folds runs at T/6.7) | | tt only |
| E-fold check (startup_efold) | startup_tt | extracted | at most 5% | 0.84% (43.2 against 42.9 us) | | tt only |
| abs(Rneg), 10 MHz, boost off (rneg_10m) | ac_10m | extracted | at least 600 ohm | 1256 ohm | 1051 ohm | ss_085C_1v62 |
| abs(Rneg), 25 MHz, boost off (rneg_25m, core_rneg_25m) | ac_25m | extracted | at least 240 ohm | 368 ohm | 315 ohm | ss_085C_1v62 |
| Load, AC, 10 MHz (cload_10m) | ac_10m | extracted | 7.2 to 8.8 pF | 7.85 pF | 7.51 pF | ff_085C_1v98 |
| Load, AC, 25 MHz (cload_25m) | ac_25m | extracted | 7.2 to 8.8 pF | 7.93 pF | 7.59 pF | ff_085C_1v98 |
| Running load, 10 MHz (cload_run_10m) | amplitude_10m | extracted | 7.2 to 8.8 pF | 8.20 pF | 8.58 pF | ss_085C_1v62 |
| Running load, 25 MHz (cload_run_25m) | amplitude_25m | extracted | 7.2 to 8.8 pF | 8.14 pF | 8.61 pF | ss_n40C_1v62 |
| Regulated amplitude, 10 MHz (vpp_10m) | amplitude_10m | extracted | 0.4 to 0.9 Vpp | 0.737 Vpp | 0.812 Vpp | ss_085C_1v62 |
| Regulated amplitude, 25 MHz (vpp_25m) | amplitude_25m | extracted | 0.4 to 0.9 Vpp | 0.715 Vpp | 0.792 Vpp | ss_085C_1v62 |
| 16 mismatch samples, 10 MHz (vpp_10m_mismatch) | amplitude_10m | extracted | 0.4 to 0.9 Vpp | 0.721 to 0.741 Vpp | | tt only |
| 16 mismatch samples, 25 MHz (vpp_25m_mismatch) | amplitude_25m | extracted | 0.4 to 0.9 Vpp | 0.706 to 0.719 Vpp | | tt only |
| Frequency error, 10 MHz (main_10m) | system_10m | extracted | within 200 ppm | -37.1 ppm | -46.6 ppm | ss_n40C_1v62 |
| Frequency error, 25 MHz (main_25m) | system_25m | extracted | within 200 ppm | -35.8 ppm | -45.8 ppm | ss_n40C_1v62 |
| Duty into 100 fF, 10 MHz (duty_10m) | system_10m | extracted | 45 to 55% | 50.3% | 50.8% | ss_n40C_1v62 |
| Duty into 100 fF, 25 MHz (duty_25m) | system_25m | extracted | 45 to 55% | 50.5% | 51.8% | ss_n40C_1v62 |
| Regulated run power, 25 MHz (power_25m) | system_25m | extracted | at most 650 uW | 365 uW, and 48.8 uW of logic from the flow: 414 uW in all | | tt only |
| Envelope ripple, 10 MHz (loop_10m) | system_10m | extracted | at most 5% | 0.21% | 0.50% | ss_085C_1v62 |
| Envelope ripple, 25 MHz (loop_25m) | system_25m | extracted | at most 5% | 0.81% | 2.75% | ss_085C_1v62 |
| Loop phase margin, 10 MHz (loop_margin_10m) | amplitude_10m | extracted | at least 60 deg | open: no figure | | |
| Loop phase margin, 25 MHz (loop_margin_25m) | amplitude_25m | extracted | at least 60 deg | open: no figure | | |
| Bias settled (bias_startup) | powerup | extracted | at most 100 us | 10.8 us | 13.6 us | ss_n40C_1v62 |
| CLOCK_READY through the supply ramp (powerup_ready_low) | powerup | extracted | at most 0.2 V | 8.2 mV | 11.5 mV | ss_n40C_1v62 |
| Flag rise over regulated amplitude, 16 samples (flag_ratio_mismatch) | regulator_drive | schematic | at most 0.8 | 0.492 to 0.540 | | tt only |
| Squarer duty at 0.4 Vpp, 16 samples (duty_mismatch) | squarer_drive | schematic | 45 to 55% | 49.9 to 51.7% | | tt only |
| Logic testbench, failed checks (logic_bench) | logic_bench | RTL and model in Icarus | 0 | 0 | | one run |
| Logic reset test, unknown outputs (logic_reset) | logic_bench | RTL and model in Icarus | 0 | 0 | | one run |
| Worst setup slack, slow and fast Liberty, 5% derate (flow_setup) | logic_flow | routed logic | at least 0 ns | 2.90 ns | | one run |
| Worst hold slack (flow_hold) | logic_flow | routed logic | at least 0 ns | 0.215 ns | | one run |
| Routing and antenna violations (flow_violations) | logic_flow | routed logic | 0 | 0 | | one run |
| Core area (core_area, stretch) | layout | drawn | reported | 66,809 um2 | | |

The system benches run the logic in d_cosim, which draws no supply current, so `power_25m` counts the logic's interface cells but not the logic. The logic's 48.8 uW is OpenROAD's `report_power` on the routed logic at the typical Liberty corner, with the activity of a model run from the flag's rise to CLOCK_READY, its busiest stretch; the sum is ours. The synthesis check of the flow script found no latch and every one of the 22 register bits with its reset as written.

Almost all of the ripple is the envelope still settling from the handover: the system benches print it as `drift_pct` (2.76% of the 2.75% at ss_085C_1v62, 25 MHz).

The driven bench (`amplitude_*`) reads the regulated amplitude higher than the closed loop settles, because its levels end before the regulator and the bias settle (`doc/records.rst`). The model benches place their own driven levels at the model's answer and hold them 13 and 8 us, which reads closer. From the same CI run, 25 MHz:

| Corner | Driven, 3 us levels (Vpp) | Driven, 8 us levels (Vpp) | Model (Vpp) | Closed loop (Vpp) |
|---|---|---|---|---|
| tt_027C_1v80 | 0.715 | 0.661 | 0.646 | 0.628 |
| ss_n40C_1v62 | 0.650 | 0.552 | 0.536 | 0.527 |
| ss_085C_1v62 | 0.792 | 0.743 | 0.726 | 0.675 |
| ff_085C_1v98 | 0.776 | 0.747 | 0.747 | 0.695 |

The model's reference step (IBIAS 10 to 11 uA once regulated) overshoots by 3.1% of its excursion at ss_085C_1v62 in the 25 MHz range and 7.2% in the 10 MHz range, beside 5.4% and 4.1% in the transistor step at that corner (`doc/records.rst`). Where the step moves the model's amplitude by under 1% (tt_027C_1v80 and ss_n40C_1v62 at 25 MHz), the envelope's ripple of about 0.1% dominates its reading (12.5% and 21.2%).

What stays open is listed in `signoff/pending`. The two loop-margin rows have no figure, because the driven bench's levels end before the regulator and the bias settle; a closed-loop step on transistors at one corner overshoots by 4 to 5%, about 63 to 65 degrees, and three recorded attempts to settle the levels within the CPU budget have failed. The driven bench's reading above the closed loop is listed too. Runs outside CI are in `doc/records.rst`.

The core layout (`make picture`, from `layout/render.py`):

![Core layout](doc/haaxo_core_layout.png)

## Use

| Command | What it does |
|---|---|
| `make sim` | Runs the whole oscillator at the typical corner in the 25 MHz range (start-up from 1 uV, then amplitude, frequency error, duty and power after CLOCK_READY), and the model's start-up at the slowest corner, ss_085C_1v62, in seconds once its block runs are done |
| `make gds`, `make extracted` | Draws the core (`build/gds/haaxo_core.gds`) and writes its extraction with the parallel fingers merged |
| `make test` | Runs the project's own tests, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and each bench's minutes |
| `make crossings`, `make records` | Recorded runs outside CI (see `doc/records.rst`), the model's start-up against R1 and the phase-noise run among them |
| `make model-parameters` | Writes `model/typical.parameters`, the model's parameters at tt_027C_1v80, which the logic's testbench reads |
| `make datasheet` | Writes the datasheet's tables and plots from `build/signoff` (or `RUN=FOLDER`) and the records runs |

The project needs these tools, which it does not install: the sign-off command `signoff`, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, ngspice 45 with its XSPICE code models and the Icarus bridge (`ivlng.so`, `libvvp.so`), Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the rest (Debian's make and rsync, and pytest, NumPy and matplotlib from PyPI). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the levels `haaxo_core` and `haaxo_top` |
| `rtl/` | The start-up logic, `haaxo_control.sv` |
| `model/` | The real-number model, its testbench and its typical parameters |
| `flow/` | The logic's OpenROAD-flow-scripts configuration, constraints and flow script |
| `benches/` | ngspice decks, the bench crystal, and the measurements that the decks' post scripts run |
| `signoff/` | The configuration, the specification's locked limits and the list of open items |
| `layout/` | The klayout.db script of the core, one file a block, and the finger merge of its extraction |
| `tests/` | Tests of the measurements, own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Datasheet with its generator, tables and plots, design review, design notes and recorded runs |
