Design notes
============

Each entry is a failure met while designing Haaxo, with its cause and the fix now in the design.

Well diode broke the operating point
------------------------------------

The kit's pw2dn diode on the isolated p-well of the gate capacitors gave a false operating point
(XI at 0 V and a positive Re(Z)), or stalled in gmin and source stepping. We removed it from the
schematic. The p-well to deep n-well junction (about 0.34 fF/um2 to VDD) is therefore not
simulated, and ``haaxo_capacitors.spice`` says so beside the devices.

IBIAS pin lifted to 2.5 V at ss_n40C_1v62
-----------------------------------------

A standard nfet_01v8 steering switch had its source at the diode voltage and, with body effect,
almost no overdrive at the slow cold corner, so the bench's 10 Mohm took 0.25 uA and the pin rose
to 2.5 V. Low-Vt steering switches hold the pin at 0.83 V there.

Self-bias took 24 us with 3 Mohm
--------------------------------

At enable XO sits at VDD while XI charges through the self-bias resistor, so the start-up is large
signal and set by that resistor. We use 2 Mohm, the bottom of the allowed range, which gives 16 us
at tt and 21 to 23 us at the slow corners.

MIM share over 55%
------------------

The first banks had 56.5% MIM in C2 (54.3% at cap high). C2's extra capacitance now sits in its
gate share, with MIM units equal to those of C3, for 48.1% and 45.7% at tt.

Leakage into PBIAS at ff_085C_1v98
----------------------------------

Off pull-ups and pass switches at L = 0.15 um leaked into PBIAS, which took the current from the
diode (-0.08 uA with boost on). They are now L = 0.5 um.

Squarer: standard PMOS too weak at the cold corner
--------------------------------------------------

With pfet_01v8 in the replica, the trip current at ss_n40C_1v62 was only 25 nA, because the two
thresholds add up to more than 1.62 V. The replica and first stage use pfet_01v8_lvt, which
raises it to 1.5 uA.

Squarer: duty set by unequal edges
----------------------------------

A P/N width ratio of 2.4 gave 51.5 to 51.9% duty at tt because the first stage's output edges
were unequal. Equal N and P widths fixed it. A second stage as large as the first loaded it and
reached 57% at the cold corner, so the second stage is minimum width with the same ratio. A
4/0.35 driver PMOS made CLK rise two to four times slower than it fell, which by chance hid the
first stage's error at the cold corner. It is now 12 um wide, and the true 51.6% shows.

Squarer: leakage with EN low
----------------------------

Low-Vt headers leaked 754 nA at ff_085C_1v98, and pfet_01v8 at L = 0.15 um still leaked 219 nA.
Headers and driver PMOS at L = 0.35 um bring it to 0.14 nA. A 1 um header slowed the first
stage's pull-up at the cold corner by about 0.5% of duty, so the headers are 4 um wide.

ngspice measures in the squarer bench
-------------------------------------

``.meas ... param='...'`` failed with "insertnumber: fails", ``td=`` does not take a measured
result, and a parameter named ``ln`` clashes with the built-in function. The arithmetic moved
into ``.control``, and the supply current is averaged by integrating, because the time step is
not uniform.

Transient benches ran ten times too slowly
------------------------------------------

The first netlists drew every unit device as its own instance (283 transistors with the kit
buffers), and a step of the core took about 2.3 ms, so a driven amplitude run needed nine minutes.
Groups of identical units are now one instance with ``m`` and ``mult`` equal to their count, which
gives the same current and, because the kit divides the mismatch by the square root of ``mult``,
the same spread. The boost switches lost their own EN gates, since the logic holds every BOOST low
in reset. The interface buffers are sky130_fd_sc_hd__buf_1.

Two logic runs in one ngspice process
-------------------------------------

Icarus under d_cosim runs once a process ("This VVP simulation has already run and can not be
reused"), so a deck with the logic can hold exactly one analysis, and two logic instances cannot
share a deck. The start-up bench therefore runs its boost-on AC analysis in a deck of its own, and
the power-up bench takes its two cases (EN tied to VDD, and EN after VDD) one after the other in a
single transient.

Amplitude bench steps missed the regulated point
------------------------------------------------

The first driven amplitude bench took four current steps chosen from the small-signal abs(Z) of the
tank. The largest reached only 0.59 Vpp at the gate, where the cycle-averaged abs(Rneg) was still
well above 60 ohm, so the bench never bracketed the point where abs(Rneg) equals R1. At large signal
the amplifier's gm falls and the tank needs more drive than abs(Z) predicts. The bench now takes six
steps, 0.70 to 1.75 mA at 25 MHz and 0.28 to 0.71 mA at 10 MHz, and interpolates between the two
that bracket R1.

Gate capacitors lose capacitance at the slow cold corner
--------------------------------------------------------

The C-V sweep at ss_n40C_1v62 with cap low shows C3 falling from 14.3 pF to 10.5 pF, and C2 from
15.1 pF to 10.9 pF, when the pin rises 0.45 V above its bias, because the gate-on-VDD NMOS leaves
strong inversion there. At the regulated swing the pins stay well inside that range: the driven
benches read 7.51 pF (25 MHz) and 7.60 pF (10 MHz) for the running load at that corner, inside
7.2 to 8.8 pF, so no change was needed. A larger swing, or a lower VDD, would need a larger MIM
share, which the 55% ceiling limits.

System benches ended before CLOCK_READY at hot corners
------------------------------------------------------

The first system benches kicked the crystal with a fixed EMF from 2 us, while the bias was still
starting, and kept data from 66 us (25 MHz) and 160 us (10 MHz). At ss_085C_1v62 and
ff_085C_1v98 CLOCK_READY had not risen when the runs ended. The flag amplitude is close to PTAT
(0.35 Vpp at -40 C, 0.43 at 27 C, 0.51 at 85 C, from ``regulator_drive``), so a fixed kick left
the hot crystal further below its flag, and near the flag the large-signal growth is slow: with
boost on at ss_085C_1v62 the envelope grew with a time constant of about 125 us. A kick during the
bias start-up also raised the flag early, at 0.41 Vpp, while the regulator's reference was still
low. The kick now comes after the bias has settled (30 us), scales with absolute temperature, and
the saved windows start at 90 us and 185 us. The first weak-crystal runs (R1 = 180 and
240 ohm) used the same short system deck and ended before anything could be read, so the
weak-crystal bench ``handover`` keeps 600 us at T/50. Coarse runs over the whole start gave CLOCK_READY
between 105 and 114 us at 25 MHz and between 203 and 209 us at 10 MHz over the three outer
corners.

With the crystal started under the flag, CLOCK_READY comes 1536 cycles after the flag, while the
envelope is still making its last approach to the regulated amplitude. In the coarse runs the
amplitude at 25 MHz overshoots by 1 to 3% and then falls slowly at ss_n40C_1v62, and still climbs
by about 4% at ss_085C_1v62, after CLOCK_READY. The ripple figures of the system benches (up to
3.5%, against 5%) are mostly this drift. Whether the loop rings after a bias step is the open
loop_step run.

A weak crystal settled under the flag
-------------------------------------

The flag rose at 0.68 and fell at 0.52 of the regulated amplitude. A crystal whose R1 has grown
to three times its nominal value (180 ohm at 25 MHz, 450 ohm at 10 MHz) holds far less than the
regulated amplitude, because the amplifier compresses long before the regulator cuts. With
boost off at 25 MHz the driven bench gives abs(Rneg) = 180 ohm at 0.40 Vpp at tt and at 0.355 Vpp
at ss_085C_1v62, and with boost on the weak crystal held 0.48 Vpp at ss_085C_1v62, under the
0.51 Vpp flag. So CLOCK_READY never rose.

The flag copy is now thirteen load units against a 2 uA sink, with the same 0.5 uA of
hysteresis. It rises at about 0.52 and falls at about 0.39 of the regulated amplitude
(``regulator_drive``: 0.38 and 0.28 Vpp at ss_085C_1v62, 0.26 and 0.20 Vpp at ss_n40C_1v62).
We kept the fall above 0.2 Vpp because the squarer must still give a clean clock while
CLOCK_READY is high: at 0.2 Vpp it gives 51.5% duty at ss_n40C_1v62 and 51.3% at ff_085C_1v98
(``squarer_drive --at vpp_in=0.2``). Thirteen copies put more gate on the filter node, so its time
constant grew from 1.4 us to about 2 us, still some forty times above the loop's crossover.

The bias-missing sense raced a pull-up
--------------------------------------

The flag was cleared when NBIAS was missing by a 1 uA bias unit racing an always-on PMOS of
W 0.42, L 20, which gives 0.5 uA at tt and about 1 uA at fast, cold and 1.98 V. Where the PMOS
won, the flag was held down for good. The clear now follows the inverse of BIAS_OK, which rises
only once the reference has been present for its delay, so there is no ratio left to hold.

Extracted fingers slowed the transient benches five times
---------------------------------------------------------

Magic writes every finger as its own device. With the amplifier and the banks extracted, those
two blocks held 442 MOS instances where the schematic has 19, and a driven amplitude run
at tt took 806 s against 137 s. ``layout/merge_fingers.py`` merges the fingers that share their
four nets, model, W and L into one device with ``mult`` and ``m`` equal to their count, averages
their junction areas and perimeters so that the sums are kept, drops dummies whose four
terminals are one net, and leaves every extracted capacitor as it is. The same run then took
151 s and gave 0.6067 Vpp and 8.580 pF against 0.6065 Vpp and 8.583 pF from the unmerged
netlist. The kit divides the mismatch of a device by the square root of ``mult``, so the merged
group keeps the spread of its sum.

Extraction added half a picofarad to the load
---------------------------------------------

The banks were centred on the schematic, whose load reads 7.90 pF at zero amplitude at tt. With
the amplifier and the banks extracted, the same reading rose to 8.42 pF, and the running load at
ss_085C_1v62 (10 MHz) reached 9.15 pF against 8.8 pF. Each pin gains about 1 pF: the p-well to
deep n-well junction of the gate share (0.57 pF to VDD), the MIM plate wiring and the bottom
plate's overlap (0.42 pF to VSS). The MIM units went from 19.9 to 18.3 um, which gave 7.51 pF at
zero amplitude at ff_085C_1v98 and 8.61 pF running at ss_085C_1v62, and then to 18 um, to
centre the window with room for the top-level wiring. The MIM pitch is kept, so the bank's
outline and ports did not move.

A middle row of the load array broke the latch-up rule
------------------------------------------------------

With the n-tap only in the ring round the load array, the middle row sat more than 15 um from a
tap and Magic flagged LU.3. Each row above the first now has an n-tap strip under its source
rail.

XO coupled onto PBIAS along the load rows
-----------------------------------------

The gate tracks of the load units first ran beside the XO track, and the extraction gave about
65 fF from XO onto PBIAS, which would carry the oscillation into every unit's gate. A VDD track
now runs between XO and the bias tracks, and what is left is 26 fF from the unit straps.

Detector gate coupled onto its drain
------------------------------------

The detector's gate and drain tracks ran side by side, with 9.5 fF between them, which feeds the
carrier into the averaging node. The reference track now runs between them, for 4.4 fF.

Driven bench found no bracket at the hot slow corner
----------------------------------------------------

The driven amplitude bench runs a coarse staircase, then fine steps around the crossing. On the
extracted core at ss_085C_1v62 every coarse level stayed under the regulated amplitude (about
0.8 Vpp there), so no two bracketed R1 and the rows that read the bench got no figure. We first
scaled the levels with absolute temperature, as the regulated amplitude roughly scales, but at
ss_n40C_1v62 the levels then fell short the other way: the cold amplifier keeps more gain at the
same swing, and the crossing sits near 0.65 Vpp at more drive than at tt. The coarse levels are
now 1.18 apart instead of 1.12 (0.85 to 1.65 mA at 25 MHz, 0.32 to 0.62 mA at 10 MHz), and the
fine steps 0.007 Vpp apart in the guess, which the cliff in abs(Rneg) widens to about 0.012 Vpp.
Its loop levels, which give the phase margin, still end before abs(Rneg) settles, so no margin is
read in the ordinary run.

The self-bias resistor kept the driven levels from settling
------------------------------------------------------------

The gate's DC level follows XO through the self-bias resistor and C2. In large swing the
amplifier's averaged gain is low, so that level settles with about R times C2: 30 us with the
first 2 Mohm, longer than any driven level, which is why abs(Rneg) drifted through each level.
We cut the resistor to 250 kohm (ten segments of 26.75 um), about 4 us. It adds about 2.5 ohm of
loss across the crystal at 25 MHz and 16 ohm at 10 MHz.

Tap contacts off the grid
-------------------------

With the shorter resistor the core's outline moved, and KLayout and Magic flagged thousands of
licon, mcon and via cuts 1 nm under size. The cut rows were centred in their shape, which can
land on half a database unit, and the two edges then rounded apart. The slack is now split on
the 5 nm grid.

The envelope was read while it still settled
--------------------------------------------

The system benches read the ripple over the whole run after CLOCK_READY. After the handover the
envelope still approaches its regulated level with a time constant of about 19 us at 25 MHz, so
that approach counted as ripple (6.28% at ss_085C_1v62). ``benches/system.py`` now fits a sine to
each cycle and reads the ripple over the last 15 us (25 MHz) or 20 us (10 MHz) of the run. What is
left of the approach there counts whole in the ripple, and the bench prints its share as
``drift_pct``. The coarse step went from T/50 to T/25 at the same time. Two ``signoff sim`` runs
of ``system_10m`` at tt, on the banks of 18 um units and a 30 us window, gave -32.3 and -32.5 ppm,
50.56 and 50.42% duty, 0.44 and 0.42% ripple, for 502 and 402 CPU-seconds.

Power-up data ended a rounding short of its stop
------------------------------------------------

With the enable edge moved to 120 us, ngspice ended the power-up run one rounding short of
``stop``, and the bench refused the enable phase as too short. ``benches/powerup.py`` now takes
the last sample as the end when it lies within 1e-9 of the stop, relative.

Load under the window at the fast cold crossing
-----------------------------------------------

After the self-bias resistor was cut, ``make crossings`` read the 10 MHz load at zero amplitude
as 7.15 pF at ff_n40C_1v98 and 7.06 pF at slow and cold with low passives, under the 7.2 pF
limit, while the running load peaked at 8.29 pF at the specification's corners. The MIM units
went from 18 to 18.6 um, which adds about 0.22 pF of load, and the pitch and outline stayed.

The start-up kick read 0.75 uV instead of 1 uV
----------------------------------------------

The start-up bench sets its kick from the AC figure for 1 uV at the gate, but the run read 0.75 uV.
While the arm is open, the bench switch's off resistance (1e12 ohm) lets XO's swing at enable
charge C1, so the arm closes with a step of about half a millivolt across it. That step rings the
crystal by about 0.24 uV in sine phase, against the sine kick. The kick is now a whole number of
cosine periods, which adds in quadrature to that ring whatever its sign, and the run reads
1.01 uV. The leak itself is still in ``benches/crystal.spice``.

CLOCK_READY came back after a short flag dip
--------------------------------------------

The logic's bench found that a dip of ``amp_ok`` shorter than a clock, or one that the
synchroniser missed, dropped CLOCK_READY and then let it rise again while the phase was still
READY. A ready clock must not see that. The control took the lost flag straight from ``amp_ok``,
but the sequence only from the synchronised flag. A low ``amp_ok`` now clears both synchroniser
stages at once, and boost and CLOCK_READY follow the synchronised flag, so any dip restarts the
sequence. CLOCK_READY is also gated by the reset itself, which keeps it low at time zero whatever
the registers hold. The bench now has a 5 ns dip while ready. The RTL as it stood fails it with
2818 failed checks, and the present RTL passes with none.

The model's flag never fell
---------------------------

The model's first block run read the flag's fall from the same ramp as the cut, which comes down
at 0.24 Vpp a microsecond (25 MHz). AMP_OK fell only microseconds after the gate had reached zero,
because the flag lags the gate by more than the cut does, so the model took a fall threshold of
zero and its flag could never drop. The logic's bench then could not lose the flag through a lossy
crystal. ``benches/model.py`` now reads the fall in a block run of its own: the gate held at 1.25
times the rising threshold until the flag is up, then brought down at 0.02 Vpp a microsecond. At
tt_027C_1v80 (25 MHz) the flag then rose at 0.324 Vpp and fell at 0.212 Vpp. That fall still
carried the flag's own lag of about 3.5 us on the ramp, so both this run and ``regulator_drive``
now bring the gate down at two rates and take the lag out, which reads 0.243 Vpp at tt in the
model. The two agreed within 2.3% at the four corners in ``signoff sim`` runs made before the
detector's bias resistor went from 220 to 95 kohm, which were not repeated after it.

The first whole CI with the model ran over its CPU budget
---------------------------------------------------------

With the model benches, the logic's flow and the two new faults, ``.ci/run`` took 149.5
CPU-minutes of user time and 1.7 of system time, 151.2 in all, over the budget of 150. The driven benches now step at T/25 instead of T/30, which moves the
load reading by about 0.5% (``cload_run_25m`` at ss_n40C_1v62 from 8.57 to 8.61 pF, ``vpp_25m``
from 0.653 to 0.650 Vpp in single ``signoff sim`` runs), and the power-up bench holds each window
for 40 us instead of 80 and 100 us, which left its figures unchanged at ss_n40C_1v62 (13.6 us and
11.5 mV). The two together take about 17% off the driven runs and 44% off the power-up runs.

The planted amplifier fault gave an error, not a figure
-------------------------------------------------------

With the transconductor at a tenth of its width, the model's CLOCK_READY came at 2.21 ms at
ss_085C_1v62, but the bench then stopped on a reading after it: the weaker amplifier leaves the
envelope still rising when the reference step comes, and at the other corners the driven levels,
placed by the model's current, no longer bracket R1. signoff counts a run that ends in an error as
giving no value, so the fault was not caught. ``benches/model.py`` now leaves out the regulated
figures it cannot read, with a line saying why, and keeps the start-up figure. Their rows then
fail for want of a value. The fault now reads 2.21 ms at ss_085C_1v62 against the limit of 2 ms.

The detector's bias corner made the slow tail
---------------------------------------------

Every driven level approached its final abs(Rneg) over 20 to 60 us, and the closed loop showed the
same drift after the handover. A level held for 300 us with the inner nodes saved
(``settling_25m`` and ``settling_10m``, ``doc/records.rst``) showed the detector gate sitting up
to 30 mV below the reference for the first 10 us and still 1 to 3 mV below it at 20 to 40 us,
while the gate's DC level at XI fell by about 100 mV. The cut itself lowers the amplifier's
current, so the DC level at XI falls, and the attenuator's high-pass (2 Mohm against 1.3 pF, a
2.6 us corner) hands that fall to the detector as a lower amplitude. Inside the regulator's own
loop that path has a gain of about ten, which stretched the 2.6 us corner into a settling of
about 20 us, and the 2 Mohm node wandered by tenths of a millivolt for hundreds of microseconds
after that. We first cut the bias resistor to 200 um (about 220 kohm, a 0.55 MHz corner), which
removed the tail. The self-bias resistor then set what was left, the gate's DC level following
the bias with R times C3, so it went from 250 to about 120 kohm (four segments), which adds about
5 ohm of loss across the crystal at 25 MHz and 33 ohm at 10 MHz.

The amplitude loop was too slow at 10 MHz
-----------------------------------------

With the tail gone, a closed-loop step of the reference showed the loop's crossover near
40 krad/s at 25 MHz and 13 krad/s at 10 MHz, a period of about 470 us, longer than a ripple
window can be in CI. The crossover is the envelope's integrator gain A0 S / 2 L1, and L1 is six
times larger at 10 MHz, so we raised the regulator's gain S. The copy of the excess current that
drives the cut mirror went to twice the diode, but then the 25 MHz loop kept only 64 degrees at
tt and 62 at ss_n40C_1v62 in a logic-free closed-loop step (``loop_step_25m`` at T/15). It is now
one and a half times the diode, so the cut is nine times the excess.

The regulator's inner loop rang at the cold corner
--------------------------------------------------

At the higher gain the path from the cut through XI's DC level and the attenuator's high-pass
back to the detector, which caused the slow tail, closed a fast inner loop instead. Near R1 at
ss_n40C_1v62 the driven bench saw abs(Rneg) swing with a period of 1 to 2 us. That path's gain
falls with the high-pass corner against the self-bias time constant, so the bias resistor went on
down to 100 um (about 95 kohm, a 1.3 MHz corner), which costs the detector 0.8% of a 10 MHz swing.

The reference step fed the pin from the start
---------------------------------------------

The first system benches with a reference step read the regulated amplitude about 10% above the
driven bench and a step that lowered the envelope. The behavioural current source that made the
step, ``i={stepped-ibias}*u(...)`` on the IBIAS pin, fed the pin about 10 uA from time zero,
so NBIAS sat at 0.843 V instead of 0.742 V at tt. A behavioural voltage step driving a linear
controlled current source carries the step now, and NBIAS holds 0.742 V until it comes.

Two whole CI runs failed on the driven and system benches
---------------------------------------------------------

The first whole CI run of this work (commit 6f746f8) failed on two counts. The 10 MHz system
benches forced the fine stretch with sines at 16 times fs, which held the step near T/128 at
25 MHz but let steps over T/100 through at 10 MHz, so three corners read no frequency; 10 MHz now
uses 24 times. The driven bench's least jump of 0.03 Vpp also carried the walk to and fro across
R1 without ever landing within a fine step of it; the least jump now gives way once R1 is nearer
than that, and a level that the deck finds on R1 gets a mirror level beyond it. The second (commit 8185a43) failed on one driven level at 10 MHz and ff_085C_1v98
that the deck's own check passed after 5 us while it still moved by 4.4 ohm over its read window.
ngspice's averages over uneven steps are a few ohm off the post's exact integration, so a fine
level is now held 8 us before its first check.

The load fell under its window at fast and cold
-----------------------------------------------

Run at each end of supply and temperature, the 10 MHz load at zero amplitude reads 7.00 pF at
fast, -40 C and 1.62 V (low capacitors and resistors) and 7.08 pF at 1.98 V, under 7.2 pF. The
self-bias resistor across the pins, in parallel with the circuit's own impedance, lowers that
reading in proportion to abs(Rneg), which is highest at fast and cold (about 1.5 kohm): on the
extracted core it takes 0.46 pF off there. Cold and the low capacitor corner take the rest. The
running load at ss_n40C_1v62 with high capacitors reads 8.69 pF, so the spread is wider than the
window and no centring of the banks can hold both ends. We tried three ways, each with
``signoff sim`` on the extracted core, edited alike in the schematic and the extraction:

- A longer self-bias resistor. Twice the length lifted the reading to 7.19 pF and four times to
  7.29 pF, but the gate's DC level then settles more slowly: at 2.5 times (about 280 kohm) a
  25 MHz driven level at tt stayed outside 2% of R1 for 250 us, against 17 us.
- The resistor split with a capacitor to ground at its middle, which moves its conductance from
  across the pins onto each pin. With ideal parts it read 7.26 pF against 7.15 pF for the same
  resistance across the pins, too little.
- Banks of a quarter MIM, drawn (commit b527291): five gate devices of 7 um fingers under nine MIM
  units of 13.9 um. The gate share keeps its capacitance across process, so the spread narrowed:
  the load at zero amplitude read 7.32 pF at fast, -40 C and 1.62 V, and the running load 8.67 pF
  at ss_n40C_1v62, and a whole CI run met every row. But the larger capacitance at fast corners
  cost abs(Rneg) there (337 against 353 ohm at 25 MHz and ff_085C_1v98), and the amplitude loop
  moved: the envelope's ripple at ff_085C_1v98 rose from 1.48 to 2.61% at 25 MHz and from 1.21 to
  2.16% at 10 MHz, most of it the approach after the handover, and the fitted drift shares rose
  to 1.44 at 25 MHz and ss_n40C_1v62 (0.38 before) and 0.84 at 10 MHz and ss_085C_1v62 (0.53).
  In the model a crystal of four times R1 at 25 MHz no longer flagged at ff_085C_1v98, and the
  planted width fault gave 1.95 ms at ss_085C_1v62, under the 2 ms that catches it. The driven
  levels settled as before (16.8 to 18.0 us from cold against 15.0 to 19.0 us).

None was kept. The row stays listed in ``signoff/pending`` with its best figure, 7.00 pF, and
the datasheet's pin table says where the load falls under the window. The running load, which
sets the frequency, stays inside it.

The driven bench passed a level that still moved
------------------------------------------------

The driven bench holds a level until the means of its last two read windows agree within two
fifths of the post's limit. It took those means with ngspice's ``meas avg`` of the pin voltage
times the carrier, which starts and ends each window on the nearest time point and takes the
product's trapezoid over uneven steps. Both leak the quadrature part of the pin voltage, some ten
times the in-phase part at 10 MHz, into the mean. At 10 MHz and ff_085C_1v98, on the banks of a quarter MIM above,
a jump level read 0.7 ohm of movement in the deck where the post's exact integration read
4.6 ohm, so the deck went on from a level that was still settling and the post refused it. With
the windows' ends interpolated, the trapezoid still read a level's drift up to an ohm off at
25 MHz, and one mismatch sample in a whole CI run failed the post's 1.2 ohm limit. The deck now
integrates the pin voltage, taken as straight between time points, against the carrier's sine
exactly, as the post does. That took eight driven runs from 783 to 800 CPU-seconds. The earlier
fixes for the same error (fine levels held 8 us before their first check, and a mirror level
beyond a level found on R1) stay.

The first whole CI runs of the banks of a quarter MIM failed
-----------------------------------------------------------

The CI run on commit b527291 failed on three counts. The planted C2 fault no longer applied,
because a comment beside the bank had changed after the patch was written. One 25 MHz mismatch
sample failed the driven bench's post, which the exact integration above mends. The planted width
fault of the transconductor gave 1.95 ms in the model's start-up at ss_085C_1v62, under the
2 ms limit. The run on commit 3d86cb9 met every row and failed only on the rewritten C2 patch,
which had lost its first lines. Those runs took 222 and 245 CPU-minutes against 162 in the run
before them, while ``powerup`` and ``system_25m`` at tt took 852.8 CPU-seconds on the banks
before and 857.2 on the new ones, run side by side on one machine, so the machine was slower,
not the circuit.
