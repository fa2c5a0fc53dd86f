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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 5895ac6 on 2026-12-25, with an empty HOME, which ran `signoff run` on `signoff/haaxo.toml` and `signoff/haaxo_core.toml`. It took 20.8 minutes of wall time on 8 cores and 128 CPU-minutes, and its longest run (`system_25m` at ss_085C_1v62) took 9.3 minutes. The core was drawn, and every row whose source reads "extracted" was simulated on its extraction (capacitance only, with the parallel fingers merged by `layout/merge_fingers.py`); the squarer and the logic's interface cells are schematics there too. The regulator and the squarer benches simulate their block's schematic alone. `signoff/haaxo_core.toml` ended SIGNOFF PASS: zero DRC errors in KLayout's and Magic's decks, LVS matched, `core_rneg_25m` met at every corner and the planted layout fault caught. `signoff/haaxo.toml` ended SIGNOFF OPEN: everything that failed is listed in `signoff/pending`, and the planted circuit fault was caught. "Worst" is the figure nearest its limit over the four corners (tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_085C_1v98).

| Row | Bench | Source | Limit | tt_027C_1v80 | Worst | Worst at |
|---|---|---|---|---|---|---|
| Start-up to CLOCK_READY, 25 MHz (main_tt) | startup_tt | extracted | at most 2 ms | 0.711 ms from 1.01 uV, a late bound (the growth past the checked e-folds runs at T/6.7) | | tt only |
| E-fold check (startup_efold) | startup_tt | extracted | at most 5% | 0.84% (43.2 against 42.9 us) | | tt only |
| abs(Rneg), 10 MHz, boost off (rneg_10m) | ac_10m | extracted | at least 600 ohm | 1256 ohm | 1051 ohm | ss_085C_1v62 |
| abs(Rneg), 25 MHz, boost off (rneg_25m, core_rneg_25m) | ac_25m | extracted | at least 240 ohm | 368 ohm | 315 ohm | ss_085C_1v62 |
| Load, AC, 10 MHz (cload_10m) | ac_10m | extracted | 7.2 to 8.8 pF | 7.85 pF | 7.51 pF | ff_085C_1v98 |
| Load, AC, 25 MHz (cload_25m) | ac_25m | extracted | 7.2 to 8.8 pF | 7.93 pF | 7.59 pF | ff_085C_1v98 |
| Running load, 10 MHz (cload_run_10m) | amplitude_10m | extracted | 7.2 to 8.8 pF | 8.17 pF | 8.55 pF | ss_085C_1v62 |
| Running load, 25 MHz (cload_run_25m) | amplitude_25m | extracted | 7.2 to 8.8 pF | 8.10 pF | 8.57 pF | ss_n40C_1v62 |
| Regulated amplitude, 10 MHz (vpp_10m) | amplitude_10m | extracted | 0.4 to 0.9 Vpp | 0.736 Vpp | 0.814 Vpp | ss_085C_1v62 |
| Regulated amplitude, 25 MHz (vpp_25m) | amplitude_25m | extracted | 0.4 to 0.9 Vpp | 0.715 Vpp | 0.793 Vpp | ss_085C_1v62 |
| 16 mismatch samples, 10 MHz (vpp_10m_mismatch) | amplitude_10m | extracted | 0.4 to 0.9 Vpp | 0.715 to 0.742 Vpp | | tt only |
| 16 mismatch samples, 25 MHz (vpp_25m_mismatch) | amplitude_25m | extracted | 0.4 to 0.9 Vpp | 0.705 to 0.721 Vpp | | tt only |
| Frequency error, 10 MHz (main_10m) | system_10m | extracted | within 200 ppm | -37.1 ppm | -43.7 ppm | ss_n40C_1v62 |
| Frequency error, 25 MHz (main_25m) | system_25m | extracted | within 200 ppm | -35.8 ppm | -45.8 ppm | ss_n40C_1v62 |
| Duty into 100 fF, 10 MHz (duty_10m) | system_10m | extracted | 45 to 55% | 50.3% | 51.0% | ss_n40C_1v62 |
| Duty into 100 fF, 25 MHz (duty_25m) | system_25m | extracted | 45 to 55% | 50.5% | 51.8% | ss_n40C_1v62 |
| Regulated run power, 25 MHz (power_25m) | system_25m | extracted | at most 650 uW | 365 uW | | tt only |
| Envelope ripple, 10 MHz (loop_10m) | system_10m | extracted | at most 5% | 0.21% | 0.50% | ss_085C_1v62 |
| Envelope ripple, 25 MHz (loop_25m) | system_25m | extracted | at most 5% | 0.81% | 2.75% | ss_085C_1v62 |
| Loop phase margin, 10 MHz (loop_margin_10m) | amplitude_10m | extracted | at least 60 deg | open: no figure | | |
| Loop phase margin, 25 MHz (loop_margin_25m) | amplitude_25m | extracted | at least 60 deg | open: no figure | | |
| Bias settled (bias_startup) | powerup | extracted | at most 100 us | 10.8 us | 13.6 us | ss_n40C_1v62 |
| CLOCK_READY through the supply ramp (powerup_ready_low) | powerup | extracted | at most 0.2 V | 8.2 mV | 11.5 mV | ss_n40C_1v62 |
| Flag rise over regulated amplitude, 16 samples (flag_ratio_mismatch) | regulator_drive | schematic | at most 0.8 | 0.492 to 0.540 | | tt only |
| Squarer duty at 0.4 Vpp, 16 samples (duty_mismatch) | squarer_drive | schematic | 45 to 55% | 49.9 to 51.7% | | tt only |
| Core area (core_area, stretch) | layout | drawn | reported | 66,809 um2 | | |

Almost all of the ripple is the envelope still settling from the handover: the system benches print it as `drift_pct` (2.76% of the 2.75% at ss_085C_1v62, 25 MHz).

The driven bench reads the regulated amplitude higher than the closed loop settles, because its levels end before the regulator and the bias settle (`doc/records.rst`). From the same CI run:

| Corner | Driven, 10 / 25 MHz (Vpp) | Closed loop, 10 / 25 MHz (Vpp) | Difference, 10 / 25 MHz |
|---|---|---|---|
| tt_027C_1v80 | 0.736 / 0.715 | 0.643 / 0.628 | +14.6% / +13.9% |
| ss_n40C_1v62 | 0.654 / 0.653 | 0.533 / 0.527 | +22.9% / +23.9% |
| ss_085C_1v62 | 0.814 / 0.793 | 0.713 / 0.675 | +14.1% / +17.4% |
| ff_085C_1v98 | 0.786 / 0.769 | 0.721 / 0.695 | +9.0% / +10.7% |

What stays open is listed in `signoff/pending`: the loop-margin rows, which the driven bench cannot give while its levels do not settle (a closed-loop reference step in `doc/records.rst` overshoots by 4 to 5%); the settling of the driven levels; the 25 MHz driven bench at the crossing ff_n40C_1v98; and the model, the logic's bench and flow, their two faults and the datasheet. Runs outside CI are in `doc/records.rst`.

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
