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

Every figure below comes from one CI run, `.ci/run` on commit c781b1e on 2026-12-24, which ran `signoff run signoff/haaxo.toml` (SIGNOFF OPEN); the CI run on commit 8e47c83 gave the same figures to every printed digit. All were simulated on the schematic netlists: the core is not drawn yet, so nothing is extracted. "Worst" is the figure nearest its limit over the four corners of the specification (tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62, ff_085C_1v98), at the corner named.

| Row | Bench | Limit | tt_027C_1v80 | Worst | Worst at |
|---|---|---|---|---|---|
| Start-up from 1 uV to CLOCK_READY, 25 MHz (main_tt) | startup_tt | at most 2 ms | 0.716 ms | | tt only |
| E-fold check against the boost-on AC figure (startup_efold) | startup_tt | at most 5% | 0.70% | | tt only |
| abs(Rneg), 10 MHz, boost off (rneg_10m) | ac_10m | at least 600 ohm | 1302 ohm | 1077 ohm | ss_085C_1v62 |
| abs(Rneg), 25 MHz, boost off (rneg_25m) | ac_25m | at least 240 ohm | 381 ohm | 323 ohm | ss_085C_1v62 |
| Load, AC, 10 MHz (cload_10m) | ac_10m | 7.2 to 8.8 pF | 7.86 pF | 7.46 pF | ff_085C_1v98 |
| Load, AC, 25 MHz (cload_25m) | ac_25m | 7.2 to 8.8 pF | 7.90 pF | 7.50 pF | ff_085C_1v98 |
| Load at the regulated amplitude, 10 MHz (cload_run_10m) | amplitude_10m | 7.2 to 8.8 pF | 8.17 pF | 8.65 pF | ss_085C_1v62 |
| Load at the regulated amplitude, 25 MHz (cload_run_25m) | amplitude_25m | 7.2 to 8.8 pF | 8.09 pF | 8.47 pF | ss_085C_1v62 |
| Regulated gate amplitude, 10 MHz (vpp_10m) | amplitude_10m | 0.4 to 0.9 Vpp | 0.647 Vpp | 0.567 Vpp | ss_n40C_1v62 |
| Regulated gate amplitude, 25 MHz (vpp_25m) | amplitude_25m | 0.4 to 0.9 Vpp | 0.624 Vpp | 0.552 Vpp | ss_n40C_1v62 |
| Amplitude over 16 mismatch samples, 10 MHz (vpp_10m_mismatch) | amplitude_10m | 0.4 to 0.9 Vpp | 0.624 to 0.675 Vpp | | tt only |
| Amplitude over 16 mismatch samples, 25 MHz (vpp_25m_mismatch) | amplitude_25m | 0.4 to 0.9 Vpp | 0.619 to 0.640 Vpp | | tt only |
| Frequency error after CLOCK_READY, 10 MHz (main_10m) | system_10m | within 200 ppm | -11.8 ppm | -23.2 ppm | ss_n40C_1v62 |
| Frequency error after CLOCK_READY, 25 MHz (main_25m) | system_25m | within 200 ppm | -12.3 ppm | -22.5 ppm | ss_n40C_1v62 |
| Duty into 100 fF, 10 MHz (duty_10m) | system_10m | 45 to 55% | 50.4% | 50.7% | ss_n40C_1v62 |
| Duty into 100 fF, 25 MHz (duty_25m) | system_25m | 45 to 55% | 50.6% | 51.8% | ss_n40C_1v62 |
| Regulated run power, 25 MHz (power_25m) | system_25m | at most 650 uW | 319 uW | | tt only |
| Envelope ripple after CLOCK_READY, 10 MHz (loop_10m) | system_10m | at most 5% | 2.24% | 2.27% | ss_n40C_1v62 |
| Envelope ripple after CLOCK_READY, 25 MHz (loop_25m) | system_25m | at most 5% | 0.36% | 3.47% | ss_n40C_1v62 |
| Bias settled after power-up or enable (bias_startup) | powerup | at most 100 us | 16.2 us | 24.1 us | ss_n40C_1v62 |
| CLOCK_READY through the supply ramp (powerup_ready_low) | powerup | at most 0.2 V | 8.2 mV | 11.5 mV | ss_n40C_1v62 |

The model's rows (startup_25m, startup_10m, model_vpp_10m, model_vpp_25m), the logic's bench and flow (logic_bench, logic_reset, flow_setup, flow_hold, flow_violations) and the core's area are not built yet and stand in `signoff/pending`, with the drawn core, the datasheet, the planted faults, the bias-step run of the amplitude loop and the weak-crystal case. Runs outside CI are in `doc/records.rst`.

## Use

| Command | What it does |
|---|---|
| `make sim` | Runs the whole oscillator at the typical corner in the 25 MHz range: start-up from 1 uV, then amplitude, frequency error, duty and power after CLOCK_READY |
| `make test` | Runs the project's own tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings`, `make records` | Recorded runs outside CI (see `doc/records.rst`) |

The project needs these tools, which it does not install: the sign-off command `signoff`, ngspice 45 with its XSPICE code models and the Icarus bridge (`ivlng.so`, `libvvp.so`), Icarus Verilog 13, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the rest (Debian's make and rsync, and pytest from PyPI). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Files

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the levels `haaxo_core` and `haaxo_top` |
| `rtl/` | The start-up logic, `haaxo_control.sv` |
| `benches/` | ngspice decks, the bench crystal, and the measurements that the decks' post scripts run |
| `signoff/` | The configuration, the specification's locked limits and the list of open items |
| `tests/` | Tests of the measurements |
| `doc/` | Design review, design notes and recorded runs |
