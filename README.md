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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 51720be on 2026-12-24, which ran `signoff run` on `signoff/haaxo.toml` and `signoff/haaxo_core.toml`. The core was drawn, and every row was simulated on its extraction (capacitance only, with the parallel fingers merged by `layout/merge_fingers.py`); the squarer and the logic's interface cells are schematics. `signoff/haaxo_core.toml` ended SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, LVS matched, `core_rneg_25m` met at every corner and the planted layout fault caught. `signoff/haaxo.toml` ended SIGNOFF FAIL in that run, because the rows marked open below were not yet listed; they are now listed in `signoff/pending`, and the commits after 51720be change only that list, the documents and this file. "Worst" is the figure nearest its limit over the four corners (tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_085C_1v98).

| Row | Bench | Limit | tt_027C_1v80 | Worst | Worst at |
|---|---|---|---|---|---|
| Start-up to CLOCK_READY, 25 MHz (main_tt) | startup_tt | at most 2 ms | 0.569 ms, from 4.97 uV (open: not 1 uV) | | tt only |
| E-fold check (startup_efold) | startup_tt | at most 5% | 0.69% | | tt only |
| abs(Rneg), 10 MHz, boost off (rneg_10m) | ac_10m | at least 600 ohm | 1304 ohm | 1095 ohm | ss_085C_1v62 |
| abs(Rneg), 25 MHz, boost off (rneg_25m, core_rneg_25m) | ac_25m | at least 240 ohm | 380 ohm | 327 ohm | ss_085C_1v62 |
| Load, AC, 10 MHz (cload_10m) | ac_10m | 7.2 to 8.8 pF | 7.75 pF | 7.44 pF | ff_085C_1v98 |
| Load, AC, 25 MHz (cload_25m) | ac_25m | 7.2 to 8.8 pF | 7.76 pF | 7.44 pF | ff_085C_1v98 |
| Running load, 10 MHz (cload_run_10m) | amplitude_10m | 7.2 to 8.8 pF | 8.20 pF | open: no figure at ss_085C_1v62 | |
| Running load, 25 MHz (cload_run_25m) | amplitude_25m | 7.2 to 8.8 pF | 7.95 pF | open: no figure at ss_085C_1v62 | |
| Regulated amplitude, 10 MHz (vpp_10m) | amplitude_10m | 0.4 to 0.9 Vpp | 0.683 Vpp | open: no figure at ss_085C_1v62 | |
| Regulated amplitude, 25 MHz (vpp_25m) | amplitude_25m | 0.4 to 0.9 Vpp | 0.674 Vpp | open: no figure at ss_085C_1v62 | |
| 16 mismatch samples, 10 MHz (vpp_10m_mismatch) | amplitude_10m | 0.4 to 0.9 Vpp | 0.664 to 0.690 Vpp | | tt only |
| 16 mismatch samples, 25 MHz (vpp_25m_mismatch) | amplitude_25m | 0.4 to 0.9 Vpp | 0.654 to 0.685 Vpp | | tt only |
| Frequency error, 10 MHz (main_10m) | system_10m | within 200 ppm | -32.3 ppm | -39.7 ppm | ss_n40C_1v62 |
| Frequency error, 25 MHz (main_25m) | system_25m | within 200 ppm | -30.2 ppm | -45.4 ppm | ss_n40C_1v62 |
| Duty into 100 fF, 10 MHz (duty_10m) | system_10m | 45 to 55% | 50.5% | 50.8% | ss_n40C_1v62 |
| Duty into 100 fF, 25 MHz (duty_25m) | system_25m | 45 to 55% | 50.6% | 51.7% | ss_n40C_1v62 |
| Regulated run power, 25 MHz (power_25m) | system_25m | at most 650 uW | 344 uW | | tt only |
| Envelope ripple, 10 MHz (loop_10m) | system_10m | at most 5% | 2.13% | 2.19% | ss_n40C_1v62 |
| Envelope ripple, 25 MHz (loop_25m) | system_25m | at most 5% | 1.85% | 6.28% (open) | ss_085C_1v62 |
| Loop phase margin, 10 MHz (loop_margin_10m) | amplitude_10m | at least 60 deg | open: no figure | 87.3 deg at ff_085C_1v98 | |
| Loop phase margin, 25 MHz (loop_margin_25m) | amplitude_25m | at least 60 deg | open: no figure | 86.8 deg at ff_085C_1v98 | |
| Bias settled (bias_startup) | powerup | at most 100 us | 16.1 us | 22.3 us | ss_n40C_1v62 |
| CLOCK_READY through the supply ramp (powerup_ready_low) | powerup | at most 0.2 V | 8.2 mV | 11.5 mV | ss_n40C_1v62 |
| Flag rise over regulated amplitude, 16 samples (flag_ratio_mismatch) | regulator_drive | at most 0.8 | 0.492 to 0.540 | | tt only |
| Squarer duty at 0.4 Vpp, 16 samples (duty_mismatch) | squarer_drive | 45 to 55% | 49.9 to 51.7% | | tt only |
| Core area (core_area, stretch) | layout | reported | 66,966 um2 | | |

The closed-loop amplitude that the system benches read after CLOCK_READY (10 MHz / 25 MHz): 0.649 / 0.633 Vpp at tt, 0.537 / 0.534 at ss_n40C_1v62, 0.738 / 0.689 at ss_085C_1v62 and 0.745 / 0.712 at ff_085C_1v98. Against the driven bench the difference is 0.034 / 0.041 Vpp at tt, 0.059 / 0.057 at ss_n40C_1v62 and 0.021 / 0.037 at ff_085C_1v98 (the driven bench gave no figure at ss_085C_1v62).

What stays open is listed in `signoff/pending`: the driven bench's coarse steps do not reach the regulated amplitude at ss_085C_1v62, the loop-margin levels are too short to settle, the 25 MHz ripple at ss_085C_1v62, the start-up bench's 5 uV start, the CI budget (235 CPU-minutes and 50 minutes in that run), the closed-loop bias-step run, and the model, the logic's bench and flow, their two faults and the datasheet. Runs outside CI are in `doc/records.rst`.

The core layout (`make picture`, from `layout/render.py`):

![Core layout](doc/haaxo_core_layout.png)

## Use

| Command | What it does |
|---|---|
| `make sim` | Runs the whole oscillator at the typical corner in the 25 MHz range: start-up from 1 uV, then amplitude, frequency error, duty and power after CLOCK_READY |
| `make gds`, `make extracted` | Draws the core (`build/gds/haaxo_core.gds`) and writes its extraction with the parallel fingers merged |
| `make test` | Runs the project's own tests, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and each bench's minutes |
| `make crossings`, `make records` | Recorded runs outside CI (see `doc/records.rst`) |

The project needs these tools, which it does not install: the sign-off command `signoff`, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, ngspice 45 with its XSPICE code models and the Icarus bridge (`ivlng.so`, `libvvp.so`), Icarus Verilog 13, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the rest (Debian's make and rsync, and pytest from PyPI). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the levels `haaxo_core` and `haaxo_top` |
| `rtl/` | The start-up logic, `haaxo_control.sv` |
| `benches/` | ngspice decks, the bench crystal, and the measurements that the decks' post scripts run |
| `signoff/` | The configuration, the specification's locked limits and the list of open items |
| `layout/` | The klayout.db script of the core, one file a block, and the finger merge of its extraction |
| `tests/` | Tests of the measurements, own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Design review, design notes and recorded runs |
