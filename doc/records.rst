Recorded runs
=============

These runs sit outside CI because they are long or answer one question once. Each was made on
the schematic (no layout is drawn yet) with ``signoff sim`` and ``--samples 0``, on 2026-12-23 and
2026-12-24. The circuit files and the logic are the ones committed with this file. The quiet runs
were made before the system deck's kick was moved to 30 us and made to follow temperature; they
set the kick to zero, so the move does not bear on them. ``make crossings`` and ``make records``
repeat the runs; ``benches/records.toml`` adds the capacitor-crossing corners and the weak-crystal
and quiet benches to the specification's corners.

Capacitor banks at the crossings
--------------------------------

``make crossings``: bench ``capacitor_cv`` sweeps each bank's pin 0.45 V either side of its bias.
The slow cold corner is taken with low capacitors and the fast hot corner with high ones, so the
MIM share and the gate-capacitor share move against each other.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pin bias (V)
     - C3 at -0.45 / 0 / +0.45 V (pF)
     - C2 at -0.45 / 0 / +0.45 V (pF)
     - MIM share C3 / C2
   * - ss_n40C_1v62, cap low
     - 0.715
     - 14.31 / 14.03 / 10.52
     - 15.11 / 14.79 / 10.93
     - 45.5% / 43.1%
   * - ff_085C_1v98, cap high
     - 0.607
     - 16.14 / 16.03 / 15.74
     - 16.94 / 16.82 / 16.50
     - 50.8% / 48.4%

At the slow cold crossing the gate share leaves strong inversion above the bias. The load that
the crystal sees at that corner stays inside 7.2 to 8.8 pF:

.. list-table::
   :header-rows: 1

   * - Bench at ss_n40C_1v62, cap low
     - Figure
   * - ``ac_25m``
     - cload 7.32 pF, abs(Rneg) 451 ohm
   * - ``amplitude_25m``
     - 0.563 Vpp, running load 7.51 pF
   * - ``amplitude_10m``
     - 0.599 Vpp, running load 7.60 pF

Squarer at 0.4 Vpp
------------------

``make crossings``: bench ``squarer_drive`` with a 0.4 Vpp sine at the input, below the flag
amplitude, into 100 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty
     - Supply current
   * - ss_n40C_1v62
     - 51.59%
     - 8.15 uA
   * - ff_085C_1v98
     - 50.74%
     - 28.9 uA
   * - ss_n40C_1v62, cap low
     - 51.58%
     - 8.16 uA
   * - ff_085C_1v98, cap high
     - 50.75%
     - 28.8 uA

Crystal with a grown R1
-----------------------

``make records``: bench ``handover``, the system deck with data from the start at T/50 for
600 us, at ss_085C_1v62 with R1 = 180 ohm and with 240 ohm. ``benches/handover.py`` counts the
edges of CLOCK_READY, the flag and the last boost unit, and reads the gate amplitude over the last
10 us.

.. list-table::
   :header-rows: 1

   * - R1
     - CLOCK_READY rises
     - Flag rises
     - Boost returns
     - Gate amplitude at 600 us
   * - 180 ohm
     - 0
     - 0
     - 0
     - 0.484 Vpp
   * - 240 ohm
     - 0
     - 0
     - 0
     - 0.332 Vpp

Neither of the two outcomes that the review expected occurs. The crystal runs, but with every
boost unit on its amplitude settles under the flag, which rises at 0.51 Vpp at this corner
(``regulator_drive``), so the count never starts and CLOCK_READY stays low. The failure is safe,
since no clock is declared ready, but the chip waits for ever. The case stays open in
``signoff/pending`` (weak_crystal).

Bad inputs
----------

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
