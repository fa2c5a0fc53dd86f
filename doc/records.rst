Recorded runs
=============

These runs sit outside CI because they are long or answer one question once. Each was made with
``signoff sim`` and ``--samples 0`` on 2026-12-24 and 2026-12-25, on the extracted core (the
merged extraction of ``make extracted``) with the circuit files of commit 21277d2, unless a
section names another. ``benches/records.toml`` adds the crossing corners and the record benches
to the specification's corners.

Crossings
---------

``make crossings`` runs each block's short benches at the crossings that the specification's
ranges allow: slow and cold at 1.98 V, fast and hot at 1.62 V, fast and cold at 1.98 V, and the
passives against the transistors (slow and cold with low resistors and capacitors, fast and hot
with high ones). ``regulator_drive``, ``squarer_drive`` and ``capacitor_cv`` simulate their
block's schematic alone. ``ac_25m``, ``ac_10m``, the driven benches ``amplitude_25m`` and
``amplitude_10m``, and ``powerup`` simulate the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load, AC, 25 / 10 MHz (pF)
     - Load, running, 25 / 10 MHz (pF)
     - abs(Rneg), 25 / 10 MHz (ohm)
     - Driven amplitude, 25 / 10 MHz (Vpp)
     - Regulator alone (Vpp)
     - Flag rise / fall (Vpp)
     - Duty at 0.4 Vpp
     - Bias settled (us)
   * - ss_n40C_1v98
     - 8.36 / 8.26
     - 8.65 / 8.60
     - 388 / 1327
     - 0.639 / 0.643
     - 0.495
     - 0.237 / 0.193
     - 50.11%
     - 12.8
   * - ff_085C_1v62
     - 7.49 / 7.42
     - 7.67 / 7.80
     - 356 / 1202
     - 0.784 / 0.794
     - 0.725
     - 0.382 / 0.282
     - 50.93%
     - 10.6
   * - ff_n40C_1v98
     - 7.46 / 7.34
     - no figure / 7.79
     - 433 / 1508
     - no figure / 0.642
     - 0.493
     - 0.241 / 0.194
     - 50.39%
     - 10.5
   * - ss_n40C_1v62, passives low
     - 7.37 / 7.25
     - 7.81 / 7.74
     - 432 / 1505
     - 0.645 / 0.656
     - 0.523
     - 0.270 / 0.210
     - 51.58%
     - 12.7
   * - ff_085C_1v98, passives high
     - 8.44 / 8.38
     - 8.52 / 8.69
     - 316 / 1051
     - 0.776 / 0.789
     - 0.697
     - 0.357 / 0.247
     - 50.75%
     - 11.5

Every figure that a row of the specification holds is inside its limit. The nearest are the
10 MHz load at zero amplitude at slow and cold with low passives (7.25 pF against 7.2 pF) and the
10 MHz running load at fast and hot with high passives (8.69 pF against 8.8 pF). Both lie outside
the specification's pairing of the passives with the transistors, so they stay records. CLOCK_READY
stayed under 12 mV through every power-up, and the flag rose at every crossing.

One run gave no figure. At ff_n40C_1v98 the 25 MHz driven bench's fine steps lay 0.0216 Vpp
apart around R1 (abs(Rneg) falls from 117 to 57 ohm between them), over the bench's own bound of
0.02 Vpp, so it refused to interpolate. After the driven benches went from T/30 to T/25 (commit
99eeaa2), we ran that one bench again at that crossing
(``signoff sim benches/records.toml amplitude_25m --corner ff_n40C_1v98 --samples 0 -j 1``). Its
fine steps lay 0.0195 Vpp apart around R1, just inside the bound, and it gave 0.628 Vpp and a
running load of 7.88 pF, inside both windows. The other crossing runs were not repeated at T/25.

An earlier pass, with 18 um MIM units, read the 10 MHz load at zero amplitude as 7.15 pF at
ff_n40C_1v98 and 7.06 pF at slow and cold with low passives, under the limit. The units went to
18.6 um (``doc/design_notes.rst``), and the table above is the second pass. A pass before that, on
the schematic, stopped at ``powerup`` at ss_n40C_1v98, where the crystal grew past the 5 mV
settling band within the window. ``benches/powerup.py`` now averages each node over the
crystal's period before it reads the settling.

The C-V sweep of the banks alone (``capacitor_cv``) gives the bank's capacitance 0.45 V either side
of the pin bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - C3 at -0.45 / 0 / +0.45 V (pF)
     - C2 at -0.45 / 0 / +0.45 V (pF)
     - MIM share C3 / C2
   * - ss_n40C_1v98
     - 15.15 / 15.03 / 14.59
     - 15.95 / 15.82 / 15.34
     - 47.4% / 45.1%
   * - ff_085C_1v62
     - 13.49 / 13.26 / 12.08
     - 14.28 / 14.03 / 12.73
     - 42.0% / 39.7%
   * - ff_n40C_1v98
     - 13.63 / 13.52 / 13.20
     - 14.43 / 14.31 / 13.96
     - 41.2% / 39.0%
   * - ss_n40C_1v62, passives low
     - 13.51 / 13.22 / 9.70
     - 14.30 / 13.99 / 10.11
     - 42.2% / 39.9%
   * - ff_085C_1v98, passives high
     - 15.13 / 15.01 / 14.72
     - 15.93 / 15.80 / 15.48
     - 47.5% / 45.1%

These are the schematic banks, without the p-well junction and plate wiring that the extraction
adds (about 1 pF a pin). At slow and cold with low passives the gate share leaves strong inversion
0.45 V above the bias, as before. The regulated swing stays well inside that range.

Crystal with a grown R1
-----------------------

A crystal whose R1 has grown to three times its nominal value (180 ohm at 25 MHz, 450 ohm at
10 MHz) must still reach CLOCK_READY, with boost off after the handover and a clean clock.

On the present circuit we ran the hardest case again. ``make records`` runs ``handover`` (the
system deck from the start at T/25, 400 us) with R1 = 180 ohm at ss_085C_1v62: CLOCK_READY rose
once, at 205.6 us, and never dropped, the flag rose once, boost never came back, and the gate
swung 0.361 Vpp at the end with a duty of 50.98%. The driven bench with boost off and R1 as its
target, at the same corner, puts abs(Rneg) at 180 ohm at 0.346 Vpp (25 MHz) and at 450 ohm at
0.443 Vpp (10 MHz)::

    signoff sim benches/records.toml amplitude_25m --corner ss_085C_1v62 --samples 0 --at target=180 \
        --at drive1=0.30m --at drive2=0.37m --at drive3=0.45m --at drive4=0.55m --at drive5=0.68m
    signoff sim benches/records.toml amplitude_10m --corner ss_085C_1v62 --samples 0 --at target=450 \
        --at drive1=0.20m --at drive2=0.235m --at drive3=0.28m --at drive4=0.33m --at drive5=0.39m

Both lie above the flag's fall at that corner (0.28 Vpp from ``regulator_drive``), by 24% and 58%.
The other corners were run on the schematic before the self-bias resistor was cut, as follows.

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

Closed-loop reference step
--------------------------

``make records`` runs ``loop_step_25m`` and ``loop_step_10m`` at ss_085C_1v62: the core and the
squarer with boost off and the crystal at its nominal R1, kicked near the regulated amplitude,
left to settle, then IBIAS stepped from 10 to 11 uA. The run holds two loop periods after the step
(520 us at 25 MHz, 1.37 ms at 10 MHz), at T/40 in both ranges. ``benches/loop_step.py`` reads the
envelope cycle by cycle, refuses a run whose envelope still drifts by 0.5% over the 200 cycles
before the step, and gives the final change and the ringing, the largest swing past the final
level against the step's own excursion. We chose ss_085C_1v62 because the system benches settle
slowest there after the handover (2.76% of drift in the last 15 us at 25 MHz, against 0.45% at
tt). No phase-margin figure exists at each corner to pick the least from.

.. list-table::
   :header-rows: 1

   * - Range
     - Envelope before (Vpp)
     - Final change
     - First excursion
     - Ringing past the final level
     - CPU time
   * - 25 MHz
     - 0.709
     - +1.59%
     - -0.55% at 0.48 us
     - 5.4% of the excursion
     - 1584 s
   * - 10 MHz
     - 0.722
     - +1.54%
     - -0.63% at 0.79 us
     - 4.1% of the excursion
     - 1749 s

The bias step first pulls the envelope down within a microsecond, and the loop then carries it to
its new level with one small overshoot. For a loop of an integrator and one pole, an overshoot of
4 to 5% means a damping of about 0.7 and a phase margin of about 63 to 65 degrees, just over the
60 degrees that the project rows ask. The rows ``loop_margin_10m`` and ``loop_margin_25m`` stay
open, because the driven bench makes no margin figure at the corners (see below).

Settling of the driven levels
-----------------------------

The driven bench reads abs(Rneg) 3 us into each level. The regulator and the bias take 15 to
20 us together to settle there: in a 150 us run at one level (ss_085C_1v62, 10 MHz, all nodes
saved) the regulator's filter and cut nodes moved 22 mV between 30 and 60 us and were still, and
the gate's DC level kept moving by a few millivolts to the end. So the driven bench reads the
amplitude high: 9 to 24% above the closed-loop system benches in the CI run named in
``README.md``, for example 0.715 against 0.628 Vpp at tt (25 MHz) and 0.653 against 0.527 Vpp at
ss_n40C_1v62 (25 MHz). Three attempts to settle the levels within the CPU budget have failed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Self-bias resistor cut from 2 Mohm to 250 kohm (commit a07dd28), so that the gate's DC
       level settles in about 4 us
     - abs(Rneg) still drifts through each level. Read with the long levels of the next attempt,
       it approaches its settled value with a time constant of about 120 us at tt (25 MHz)
   * - Long loop levels of 30 to 40 us (``loop_step = 1``)
     - 295 CPU-seconds at tt (25 MHz), five times the budget of a run, and abs(Rneg) still drifts
       29.9 us into a level
   * - A fit of each level's approach to its settled value, with an external servo that holds the
       detector gate's DC level while the first level settles (``natural`` steps released from it)
     - No bracket at tt (10 MHz), "still drifts" at tt (25 MHz), and no figure at ss_085C_1v62 in
       either range; not kept

The vpp rows pass on the driven readings, whose error is well inside the 0.4 to 0.9 Vpp window, and
the closed-loop amplitude is printed beside them in ``README.md``. The item stays listed
(amplitude_settling).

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

The model against the transistors
---------------------------------

The model was checked once against the transistor start-up at tt_027C_1v80 (25 MHz, C1 = 5 fF,
R1 = 60 ohm, from 1 uV at the gate). Both runs were made with ``signoff sim`` on the working tree
that became the commit after ca0f119, the transistor run as
``signoff sim signoff/haaxo.toml startup_tt --corner tt_027C_1v80 --samples 0 -j 1`` (about 10
CPU-minutes) and the model as the bench ``model_25m`` at the same corner. The CI run of commit
99eeaa2 gave the same model figures to the last digit, and 0.711 ms and 43.25 us on transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors (``startup_tt``)
     - Model (``model_25m``)
     - Difference
   * - Envelope time constant, first e-folds
     - 43.25 us (42.89 us from the AC figure)
     - 43.14 us
     - -0.3%
   * - Enable to CLOCK_READY
     - 0.711 ms
     - 0.640 ms
     - -0.071 ms

The e-fold times agree to 0.3%. The transistor run's time to CLOCK_READY is a late bound, because
it takes the growth past the checked e-folds at T/6.7, which slows the envelope by about 18% and
puts CLOCK_READY about 50 us late by its own estimate. Most of the 71 us is that.

Start-up against R1, model
--------------------------

``make records`` runs ``model_records`` at ss_085C_1v62, the slowest-starting corner of CI
(model_25m gives 0.772 ms there against 0.599 to 0.670 ms at the other three). It makes the block
runs once and then runs the model from 1 uV at the gate for each R1 of a 25 MHz crystal with
C1 = 5 fF and C0 = 3 pF, to CLOCK_READY or to 4 ms.

.. list-table::
   :header-rows: 1

   * - R1 (ohm)
     - 20
     - 60
     - 120
     - 180
     - 240
   * - Enable to CLOCK_READY (ms)
     - 0.691
     - 0.772
     - 0.945
     - 1.248
     - none within 4 ms

The crystal of the design review with three times its nominal R1 (180 ohm) is ready in 1.25 ms,
inside the 2 ms of the specification. At 240 ohm, four times the nominal R1, the amplitude
compresses at 0.331 Vpp with boost on, under the flag's rise at 0.385 Vpp at that corner, so the
flag never rises and CLOCK_READY never comes. The specification asks for four times R1 only as
abs(Rneg) at small signal, which the ``rneg_25m`` row meets (315 ohm at this corner); the large
signal leaves less. We ran no other corner.
