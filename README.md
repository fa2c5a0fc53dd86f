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

RESULTS_TABLE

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
