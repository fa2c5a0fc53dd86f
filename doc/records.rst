Recorded runs
=============

These runs sit outside CI because they are long or answer one question once. Each was made with
``signoff sim`` and ``--samples 0`` on 2026-12-24. The crossings ran on the extracted core (the
merged extraction of ``make extracted``), with the circuit files of commit 552219a. The
weak-crystal runs ran on the schematic core, with the spice files of commit e7c888c, which have
not changed since. ``benches/records.toml`` adds the crossing corners and the record benches to
the specification's corners.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings that the specification's
ranges allow: slow and cold at 1.98 V, fast and hot at 1.62 V, fast and cold at 1.98 V, and the
passives against the transistors (slow and cold with low resistors and capacitors, fast and hot
with high ones). ``regulator_drive``, ``squarer_drive`` and ``capacitor_cv`` simulate their
block's schematic alone; ``ac_25m``, ``ac_10m`` and ``powerup`` simulate the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load, AC, 25 / 10 MHz (pF)
     - abs(Rneg), 25 / 10 MHz (ohm)
     - Regulated (Vpp)
     - Flag rise / fall (Vpp)
     - Duty at 0.4 Vpp
     - Bias settled (us)
   * - ss_n40C_1v98
     - 8.16 / 8.14
     - 400 / 1378
     - 0.495
     - 0.237 / 0.193
     - 50.11%
     - 17.5
   * - ff_085C_1v62
     - 7.35 / 7.35
     - 366 / 1247
     - 0.725
     - 0.382 / 0.282
     - 50.93%
     - 14.9
   * - ff_n40C_1v98
     - 7.33 / 7.30
     - 444 / 1558
     - 0.493
     - 0.241 / 0.194
     - 50.39%
     - 15.7
   * - ss_n40C_1v62, passives low
     - 7.23 / 7.23
     - 443 / 1556
     - 0.523
     - 0.270 / 0.210
     - 51.58%
     - 15.1
   * - ff_085C_1v98, passives high
     - 8.23 / 8.23
     - 327 / 1095
     - 0.697
     - 0.357 / 0.247
     - 50.75%
     - 23.0

Every bench ran and every figure that a row of the specification holds is inside its limit. The
nearest is the load at slow and cold with low passives, 7.23 pF against 7.2 pF: low MIM and the
gate share's lower capacitance at -40 C add up there. That corner lies outside the specification's
pairing of slow with high passives, so it stays a record, not a row. CLOCK_READY stayed under
12 mV through every power-up. The flag rose at every crossing, fast and cold at 1.98 V included,
where the old bias-missing sense would have raced its pull-up hardest.

The first pass of these runs, on the schematic, stopped at ``powerup`` at ss_n40C_1v98. The
crystal in that bench starts to oscillate from the enable edge, and at that corner it grew past
the 5 mV settling band within the window, which the bench read as a bias still moving.
``benches/powerup.py`` now averages each node over the crystal's period before it reads the
settling.

The C-V sweep of the banks alone (``capacitor_cv``) gives the bank's capacitance 0.45 V either side
of the pin bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - C3 at -0.45 / 0 / +0.45 V (pF)
     - C2 at -0.45 / 0 / +0.45 V (pF)
     - MIM share C3 / C2
   * - ss_n40C_1v98
     - 14.70 / 14.58 / 14.14
     - 15.50 / 15.37 / 14.89
     - 45.8% / 43.5%
   * - ff_085C_1v62
     - 13.13 / 12.91 / 11.73
     - 13.93 / 13.68 / 12.38
     - 40.4% / 38.2%
   * - ff_n40C_1v98
     - 13.27 / 13.17 / 12.85
     - 14.08 / 13.96 / 13.61
     - 39.7% / 37.4%
   * - ss_n40C_1v62, passives low
     - 13.16 / 12.87 / 9.35
     - 13.95 / 13.63 / 9.76
     - 40.6% / 38.3%
   * - ff_085C_1v98, passives high
     - 14.68 / 14.56 / 14.27
     - 15.48 / 15.35 / 15.03
     - 45.9% / 43.5%

These are the schematic banks, without the p-well junction and plate wiring that the extraction
adds (about 1 pF a pin). At slow and cold with low supply the gate share leaves strong inversion
0.45 V above the bias, as before. The regulated swing stays well inside that range.

Crystal with a grown R1
-----------------------

A crystal whose R1 has grown to three times its nominal value (180 ohm at 25 MHz, 450 ohm at
10 MHz) must still reach CLOCK_READY, with boost off after the handover and a clean clock. We ran
the whole oscillator with its logic (the system deck, data from the start at T/50 in both ranges)
for 300 us at 25 MHz and 400 us at 10 MHz, kicked as in the system benches. The
decks were copies of the committed ``benches/handover.sp`` with R1 and the stop time set, and of
the system deck as it stood in commit 97831cf, kept outside the tree. ``benches/handover.py``
counts the edges of CLOCK_READY, the flag and the last boost unit, and reads the gate amplitude
over the last 10 us and the clock after the last rise of CLOCK_READY.

.. list-table::
   :header-rows: 1

   * - Range, R1
     - Corner
     - CLOCK_READY rises / drops
     - Boost returns
     - First rise (us)
     - Gate amplitude at the end (Vpp)
     - Duty after CLOCK_READY
   * - 25 MHz, 180 ohm
     - tt_027C_1v80
     - 1 / 0
     - 0
     - 102.1
     - 0.475
     - 51.05%
   * - 25 MHz, 180 ohm
     - ss_n40C_1v62
     - 1 / 0
     - 0
     - 104.0
     - 0.435
     - 52.41%
   * - 25 MHz, 180 ohm
     - ss_085C_1v62
     - 1 / 0
     - 0
     - 102.5
     - 0.442
     - 51.30%
   * - 25 MHz, 180 ohm
     - ff_085C_1v98
     - 1 / 0
     - 0
     - 101.0
     - 0.498
     - 51.22%
   * - 10 MHz, 450 ohm
     - tt_027C_1v80
     - 1 / 0
     - 0
     - 199.9
     - 0.546
     - 50.69%
   * - 10 MHz, 450 ohm
     - ss_n40C_1v62
     - 1 / 0
     - 0
     - 201.8
     - 0.470
     - 50.87%
   * - 10 MHz, 450 ohm
     - ss_085C_1v62
     - 1 / 0
     - 0
     - 200.4
     - 0.552
     - 50.76%
   * - 10 MHz, 450 ohm
     - ff_085C_1v98
     - 1 / 0
     - 0
     - 198.5
     - 0.578
     - 50.90%

After the handover the amplitude falls slowly, because with boost off the weak crystal's loss
exceeds abs(Rneg) by only a few ohms near its settling point (a time constant of about 1 ms at
25 MHz), so the runs end before it settles. Where it settles comes from the driven bench with boost
off and R1 as the target (``amplitude.spice`` with six steps, on the schematic): abs(Rneg) equals
180 ohm at 0.400, 0.374, 0.355 and 0.415 Vpp at 25 MHz (tt, ss_n40C_1v62, ss_085C_1v62,
ff_085C_1v98), and 450 ohm at 0.464, 0.442, 0.421 and 0.475 Vpp at 10 MHz. Every one lies above
the flag's fall (at most 0.28 Vpp, at ss_085C_1v62, from ``regulator_drive``), by 27% at the
nearest, so the weak crystal keeps CLOCK_READY with boost off. The squarer gives 51.5% duty at
0.2 Vpp, so the clock stays clean down to the fall.

Bad inputs
----------

These two runs were made on the schematic before the flag, the banks and the flag clear changed,
and have not been run again.

``make records``: benches ``quiet_crystal`` (the crystal's motional arm left open, so only C0 lies
across the pins, and no kick) and ``quiet_bias`` (IBIAS open), both at tt_027C_1v80. Each runs the
whole circuit, logic included, for 135 us after EN rises at 1 us. ``benches/quiet.py`` reads the
highest CLOCK_READY voltage, the number of CLK edges, and the supply current, mean and highest
1 us average.

.. list-table::
   :header-rows: 1

   * - Bench
     - CLOCK_READY highest
     - CLK
     - Supply mean
     - Supply, highest 1 us
   * - ``quiet_crystal``
     - 6 nV
     - a 1 ns runt at EN, then high from 1.66 us on (2 edges)
     - 369 uA
     - 401 uA
   * - ``quiet_bias``
     - 6 nV
     - a 1 ns runt at EN, then high from 5.43 us on (2 edges)
     - 15.1 uA
     - 30.6 uA

CLOCK_READY stays low in both, and CLK does not toggle once the squarer has settled: with no
signal its output rests at one rail, set by its own offset. The enabled budget is the current with
boost on at the enabled operating point, 400.6 uA at tt (``startup_tt``, printed as
``enabled_ua``); with no crystal the supply stays within it. The runt at EN comes from the squarer
coming out of its disabled state before its input bias has settled; CLOCK_READY is low then, so a
user who gates the clock with it never sees the runt.
