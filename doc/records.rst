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
ranges allow: slow and cold at 1.98 V, fast and hot at 1.62 V, fast and cold at 1.98 V and at
1.62 V, and the passives against the transistors (slow and cold with low resistors and
capacitors, fast and hot with high ones). The table below comes from the circuit of commit
d6e9ccb, with the commands of ``make crossings`` run five at a time on 2026-12-25.
``regulator_drive``, ``squarer_drive`` and ``capacitor_cv`` simulate their block's schematic
alone. ``ac_25m``, ``ac_10m``, the driven benches ``amplitude_25m`` and ``amplitude_10m``, and
``powerup`` simulate the extracted core.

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
     - 8.29 / 8.07
     - 8.78 / 8.76
     - 386 / 1315
     - 0.480 / 0.490
     - 0.445
     - 0.236 / 0.191
     - 50.11%
     - 13.0
   * - ff_085C_1v62
     - 7.42 / 7.23
     - 7.70 / 7.70
     - 353 / 1185
     - 0.709 / 0.729
     - 0.693
     - 0.376 / 0.300
     - 50.93%
     - 10.5
   * - ff_n40C_1v98
     - 7.36 / 7.08
     - 7.97 / 7.94
     - 430 / 1489
     - 0.497 / 0.512
     - 0.452
     - 0.240 / 0.194
     - 50.39%
     - 10.3
   * - ff_n40C_1v62
     - 7.27 / 7.00
     - 7.91 / 7.89
     - 429 / 1482
     - 0.512 / 0.528
     - 0.471
     - 0.252 / 0.213
     - 50.88%
     - 10.8
   * - ss_n40C_1v62, passives low
     - 7.26 / 6.98
     - 7.89 / 7.87
     - 429 / 1485
     - 0.518 / 0.535
     - 0.483
     - 0.253 / 0.216
     - 51.58%
     - 12.8
   * - ff_085C_1v98, passives high
     - 8.39 / 8.25
     - 8.59 / 8.56
     - 314 / 1041
     - 0.665 / 0.678
     - 0.658
     - 0.348 / 0.273
     - 50.75%
     - 11.3

The 10 MHz load at zero amplitude falls under 7.2 pF at fast and cold: 7.08 pF at 1.98 V and
7.00 pF at 1.62 V, and 6.98 pF at slow and cold with low passives, which lies outside the
specification's pairing of the passives with the transistors. The row ``cload_10m_crossings``
holds the first two in CI and is listed as out of reach (``doc/attempts/``). Every other figure
that a row of the specification holds is inside its limit. The running load, which project rows
hold at the four corners, stays inside the window at every crossing and comes nearest its limit
at ss_n40C_1v98: 8.78 pF at 25 MHz against 8.8 pF. CLOCK_READY stayed under 12 mV through every
power-up, the flag rose at every crossing, and every run gave its figures.

An earlier pass, on the circuit of commit 21277d2, ran the crossings without fast and cold at
1.62 V and read the 10 MHz load at zero amplitude down to 7.25 pF at slow and cold with low
passives; the self-bias resistor went from 250 to 110 kohm after it.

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
   * - ff_n40C_1v62
     - 13.55 / 13.32 / 10.68
     - 14.34 / 14.10 / 11.19
     - 41.9% / 39.6%
   * - ss_n40C_1v62, passives low
     - 13.51 / 13.22 / 9.70
     - 14.30 / 13.99 / 10.11
     - 42.2% / 39.9%
   * - ff_085C_1v98, passives high
     - 15.12 / 15.01 / 14.72
     - 15.92 / 15.80 / 15.48
     - 47.5% / 45.1%

These are the schematic banks, without the p-well junction and plate wiring that the extraction
adds (about 1 pF a pin). At 1.62 V and -40 C the gate share leaves strong inversion 0.45 V above
the bias. The regulated swing there is about 0.25 V either side of a bias that falls with the
swing, and the running loads in the table above include that.

Crystal with a grown R1
-----------------------

A crystal whose R1 has grown to three times its nominal value (180 ohm at 25 MHz, 450 ohm at
10 MHz) must still reach CLOCK_READY, with boost off after the handover and a clean clock.

On the circuit of commit 5cb6e0a, ``make records`` ran the hardest case once more: ``handover``
with R1 = 180 ohm at ss_085C_1v62 (``signoff sim benches/records.toml handover --corner
ss_085C_1v62 --at r1=180``). CLOCK_READY rose once, at 204.8 us, and never dropped, the flag rose
once, boost never came back, and the gate swung 0.357 Vpp at the end with a duty of 50.89%. The
other handover runs below were made on earlier circuits and were not repeated.

On the circuit of commit 21277d2 we ran the hardest case again. ``make records`` runs ``handover`` (the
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

Amplitude loop
--------------

The system benches in CI step IBIAS from 10 to 13 uA once the loop has settled after the handover
and fit two closed-loop poles to the envelope's response, on the whole circuit at T/15 (the
datasheet gives every corner). ``make records`` confirms the fitted margin once on a long
closed-loop run without the logic at T/40, at the corner with the least margin in the CI run
named in ``README.md`` (tt_027C_1v80, 25 MHz): ``loop_step_25m`` kicks the crystal near the
regulated amplitude, reads the envelope over 100 us before the step and fits the same two poles
after it (``signoff sim benches/records.toml loop_step_25m --corner tt_027C_1v80 --at step=1n
--samples 0 -j 1``, commit 656a560, 7.6 minutes on one core).

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Envelope before (Vpp)
     - Step of the envelope
     - Damping
     - Crossover (krad/s)
     - Phase margin
   * - ``loop_step_25m``, T/40, no logic
     - T/40
     - 0.6035
     - +3.31%
     - 0.889
     - 79.7
     - 73.1 degrees
   * - ``system_25m`` at tt in the CI run named in ``README.md``
     - T/15
     - 0.6032
     - +3.33%
     - 0.924
     - 86.1
     - 74.3 degrees

A second check held the envelope from above at tt in the 10 MHz range at T/25 and at T/15
(``loop_step_10m`` with ``--at kick=700 --at step=4n`` or ``6.67n``, on the circuit before the
bias resistor went from 220 to 95 kohm): it settled at 0.6099 and 0.6104 Vpp, 0.08% apart, so the
coarse step of the system benches does not move the regulated envelope.

Settling of the driven levels
-----------------------------

``make records`` holds one driven level for 300 us from cold (``settling_25m`` and
``settling_10m``, the driven bench's drive with a single level), saving the regulator's and the
bias's inner nodes and the pins, at tt_027C_1v80 and ss_085C_1v62. The first set ran on the circuit
of commit f30a8d5 (2 Mohm detector bias resistor, 250 kohm self-bias, cut six times the excess),
the second on the circuit of commit 32654e8 (95 kohm, 120 kohm, nine times), each with
``signoff sim benches/records.toml settling_25m --corner CORNER --samples 0 -j 1 --at drive=D``.
abs(Rneg) is averaged over ten cycles. "Within 2% of R1" is the time after which every ten-cycle
mean stays within 2% of R1 of the mean over the last 100 us.

.. list-table::
   :header-rows: 1

   * - Range, corner, circuit
     - Drive (mA)
     - Gate (Vpp)
     - abs(Rneg) at 10 / 20 / 50 us (ohm)
     - Final (ohm)
     - Spread of the ten-cycle means (ohm)
     - Within 2% of R1
   * - 25 MHz, tt, before
     - 1.10
     - 0.629
     - 116.6 / 86.2 / 65.3
     - 64.3
     - 0.80
     - never (298 us)
   * - 25 MHz, tt, after
     - 1.07
     - 0.609
     - 65.0 / 53.0 / 53.2
     - 53.0
     - 0.15
     - 17.2 us
   * - 25 MHz, ss_085C_1v62, before
     - 1.35
     - 0.750
     - 85.1 / 64.9 / 43.7
     - 42.1
     - 2.03
     - never (300 us)
   * - 25 MHz, ss_085C_1v62, after
     - 1.28
     - 0.706
     - 62.2 / 51.5 / 51.4
     - 50.5
     - 0.39
     - 20 us, then outside by the spread
   * - 10 MHz, tt, before
     - 0.41
     - 0.638
     - 318.2 / 212.7 / 165.2
     - 154.6
     - 2.16
     - never (227 us)
   * - 10 MHz, tt, after
     - 0.39
     - 0.604
     - 233.6 / 196.9 / 194.8
     - 195.5
     - 0.20
     - 18.5 us
   * - 10 MHz, ss_085C_1v62, before
     - 0.52
     - 0.795
     - 189.4 / 91.7 / 33.1
     - 30.4
     - 2.46
     - never (286 us)
   * - 10 MHz, ss_085C_1v62, after
     - 0.46
     - 0.688
     - 209.1 / 190.7 / 187.8
     - 188.7
     - 0.59
     - 14.5 us

The node behind the tail was the detector gate. Before the change, at tt in the 10 MHz range, it
sat 28.2 mV below the reference 3 us into the level, 6.3 mV at 10 us, 2.5 mV at 20 us and 0.5 mV
at 40 us, while the gate's DC level at XI fell from 0.478 to 0.387 V. The cut lowers the
amplifier's current, XI's DC level falls, and the attenuator's high-pass (2 Mohm against about
1.3 pF, 2.6 us) passes the fall to the detector, which then sees less amplitude and cuts less.
That path has a gain of about ten inside the regulator, which turned the 2.6 us corner into an
approach of about 20 us, and the 2 Mohm node then wandered, which the spread of 0.8 to 2.5 ohm
shows. After the change the detector gate stays within 0.6 mV of the reference from 3 us on, and
XI's DC level settles in about 20 us (0.445, 0.408, 0.397 and 0.396 V at 3, 10, 20 and 40 us).

A third set ran on 2026-12-25 on the banks of a quarter MIM (commit b527291), which were tried for
the load at fast and cold and not kept (``doc/design_notes.rst``), with the present circuit of
commit 32654e8 (banks of about 45% MIM) run again beside it, both read by one rule. abs(Rneg) at
10, 20 and 50 us is the ten-cycle mean centred there. "First within" is the end of the first
ten-cycle mean within 2% of R1 of the mean over the last 100 us, "stays within" the time after
which every one is, and the range is that of the ten-cycle means from 20 us on. The same drive
gives a higher abs(Rneg) on the banks tried, because the load and so the gate's swing moved.

.. list-table::
   :header-rows: 1

   * - Range, corner, banks
     - Drive (mA)
     - Gate (Vpp)
     - abs(Rneg) at 10 / 20 / 50 us (ohm)
     - Final (ohm)
     - First within 2% of R1
     - Stays within 2% of R1
     - Range from 20 us (ohm)
   * - 25 MHz, tt, 45% MIM
     - 1.07
     - 0.608
     - 65.0 / 53.0 / 53.2
     - 53.0
     - 17.2 us
     - 17.2 us
     - 1.08
   * - 25 MHz, tt, 25% MIM
     - 1.07
     - 0.596
     - 80.4 / 69.9 / 69.5
     - 69.6
     - 16.8 us
     - 16.8 us
     - 1.45
   * - 25 MHz, ss_085C_1v62, 45% MIM
     - 1.28
     - 0.705
     - 62.2 / 51.5 / 51.4
     - 50.5
     - 17.6 us
     - 188.0 us
     - 2.47
   * - 25 MHz, ss_085C_1v62, 25% MIM
     - 1.28
     - 0.700
     - 64.4 / 53.7 / 53.2
     - 53.1
     - 17.2 us
     - 212.4 us
     - 2.76
   * - 10 MHz, tt, 45% MIM
     - 0.39
     - 0.604
     - 228.6 / 197.1 / 195.2
     - 195.5
     - 19.0 us
     - 19.0 us
     - 2.60
   * - 10 MHz, tt, 25% MIM
     - 0.39
     - 0.589
     - 269.9 / 245.1 / 244.2
     - 245.0
     - 18.0 us
     - 18.0 us
     - 2.28
   * - 10 MHz, ss_085C_1v62, 45% MIM
     - 0.46
     - 0.687
     - 207.0 / 190.3 / 187.4
     - 188.7
     - 15.0 us
     - 15.0 us
     - 4.27
   * - 10 MHz, ss_085C_1v62, 25% MIM
     - 0.46
     - 0.680
     - 210.2 / 193.1 / 193.9
     - 195.3
     - 17.0 us
     - 118.0 us
     - 4.18

A level from cold first comes within 2% of R1 after 15.0 to 19.0 us on the present banks (16.8 to
18.0 us on the banks tried), so not within 10 us. Most of that is the gate's DC level falling by
50 to 100 mV from the zero-amplitude bias through the self-bias resistor, while the regulator's
filter (1.4 us) follows. At ss_085C_1v62 the ten-cycle means of both sets then wander over a range
of 2.5 to 4.3 ohm for hundreds of microseconds, which takes them out of the band again at times,
so "stays within" there reads 118 to 212 us or, by chance of the wander, 15 us. The driven bench
therefore holds each level until two successive read windows agree, and its fine levels start
from a settled neighbour 0.008 to 0.013 Vpp away. In the CI run named in ``README.md`` they moved
by at most 0.48 ohm (25 MHz, limit 1.2) and 1.22 ohm (10 MHz, limit 3) over their read window,
mismatch samples included. The three changes tried on the way are in ``doc/design_notes.rst``;
the from-cold figure stays listed in ``signoff/pending`` (driven_level_settling).

Third overtone
--------------

An AT-cut crystal also has a third overtone near three times its fundamental, with a motional
resistance several times the fundamental's. The oscillator can start on it where abs(Rneg) at
three times the frequency exceeds that resistance. ``make records`` runs ``overtone_25m`` and
``overtone_10m`` (boost on, zero amplitude, C0 of the range across the pins, one AC point at the
fundamental and one at three times it) at the four corners, on the circuit of commit 32654e8.

.. list-table::
   :header-rows: 1

   * - Corner
     - 25 MHz range: abs(Rneg) at 25 / 75 MHz (ohm)
     - 10 MHz range: abs(Rneg) at 10 / 30 MHz (ohm)
   * - tt_027C_1v80
     - 430.8 / 53.8
     - 1838.9 / 235.9
   * - ss_n40C_1v62
     - 453.6 / 57.2
     - 1923.4 / 248.9
   * - ss_085C_1v62
     - 374.9 / 45.2
     - 1597.6 / 196.0
   * - ff_085C_1v98
     - 416.7 / 51.9
     - 1775.0 / 227.0

A third overtone whose motional resistance exceeds 57 ohm (75 MHz) or 249 ohm (30 MHz) cannot
start at any corner, and one under 45 ohm or 196 ohm could start at every corner.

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

``make records`` runs ``model_records`` at the four corners (``signoff sim benches/records.toml
model_records --corner tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ff_085C_1v98 --samples 0 -j 1``, on
the circuit of commit 32654e8). At each corner it makes the block runs once and then runs the
model from 1 uV at the gate to CLOCK_READY or to 4 ms, for a crystal of C1 = 5 fF at one, three
and four times its nominal R1 in each range. The flag's rise and fall are the model's own block
readings, with the flag's lag taken out.

.. list-table::
   :header-rows: 1

   * - Corner
     - 25 MHz: 60 / 180 / 240 ohm (ms)
     - 10 MHz: 150 / 450 / 600 ohm (ms)
     - Flag rise / fall, 25 MHz (Vpp)
     - Flag rise / fall, 10 MHz (Vpp)
   * - tt_027C_1v80
     - 0.639 / 0.923 / 1.242
     - 0.965 / 1.148 / 1.278
     - 0.325 / 0.243
     - 0.355 / 0.248
   * - ss_n40C_1v62
     - 0.593 / 0.827 / 1.055
     - 0.899 / 1.053 / 1.159
     - 0.261 / 0.208
     - 0.294 / 0.212
   * - ss_085C_1v62
     - 0.759 / 1.235 / none
     - 1.119 / 1.390 / 1.605
     - 0.388 / 0.300
     - 0.412 / 0.302
   * - ff_085C_1v98
     - 0.669 / 0.992 / 1.510
     - 1.004 / 1.207 / 1.356
     - 0.384 / 0.276
     - 0.413 / 0.281

Three times R1 reaches CLOCK_READY at every corner in both ranges, within the specification's
2 ms. Four times R1 does too, except at 25 MHz and ss_085C_1v62, where the amplitude compresses
at 0.329 Vpp with boost on, under the flag's rise at 0.388 Vpp, so the flag never rises and
CLOCK_READY never comes. The specification asks for four times R1 only as abs(Rneg) at small
signal, which ``rneg_25m`` meets. These runs stop at CLOCK_READY. Whether the flag then holds with
boost off is the handover run under "Crystal with a grown R1".
