Haaxo datasheet
===============

Haaxo is a Pierce crystal oscillator macro for SKY130 on 1.8 V devices. It turns an external
AT-cut fundamental-mode crystal into the reference clock of a network or optical-link chip, in a
10 MHz or a 25 MHz range with an 8 pF load. A single NMOS amplifier with a PMOS current-source
load starts the crystal with several times the negative resistance it needs. A Vittoz amplitude
regulator then pulls the bias down until the gate swings well under 1 Vpp (the closed-loop
amplitude at each corner is given under `Duty and power`_), so the crystal is never overdriven
and the regulated run takes a few hundred microwatts. Start-up logic boosts the amplifier on
enable and raises CLOCK_READY once the amplitude has been flagged, counted and handed over to
regulation.

The results, the plots and the noise estimate below are written by ``doc/datasheet.py`` from
signoff runs, and each names the runs it came from. The results, the loop step and the frequency
error come from the CI run named in ``README.md``. The noise estimate, the overtone table and the
model's start-up against R1 come from the records runs named with them.

Block diagram
-------------

::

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

The drawn core (``haaxo_core``) contains the amplifier, the C2 and C3 banks, the regulator and
the bias with its range switches. The squarer and the logic's interface cells are placed beside
it as schematics, and the logic goes through the stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Level
     - Load and notes
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - The specification holds over this range and from -40 to 85 C, except that the 10 MHz
       load at zero amplitude falls under 7.2 pF at fast and cold: 7.00 pF at -40 C and 1.62 V,
       7.08 pF at 1.98 V.
   * - XI
     - analog
     - Self-biased at the amplifier's gate, swinging at the regulated amplitude
     - Crystal pin 1, amplifier gate and C3 (about 16 pF on chip).
   * - XO
     - analog
     - Self-biased through a poly resistor of about 110 kohm from XI, swinging in antiphase
     - Crystal pin 2, amplifier drain and C2.
   * - IBIAS
     - analog in
     - 10 uA sunk into the pin, which sits at an NMOS diode voltage (see `Reference current`_)
     - The benches feed it from 10 uA with 10 Mohm in parallel.
   * - EN
     - digital in
     - CMOS, VDD and VSS
     - 1 runs the oscillator. 0 stops it, resets the logic, steers IBIAS to a dummy diode, pulls
       XI and XO to VSS and holds CLK low.
   * - RANGE
     - digital in
     - CMOS, VDD and VSS
     - 0 selects 10 MHz and 1 selects 25 MHz. A static strap, changed only while EN is 0.
   * - CLK
     - digital out
     - Full swing, VSS to VDD
     - Squared clock into up to 100 fF.
   * - CLOCK_READY
     - digital out
     - Full swing, from a kit buffer (sky130_fd_sc_hd__buf_1)
     - 1 once the amplitude is flagged, counted and handed over to regulation. 0 again if the
       flag is lost.

Each pin carries an estimated 50 fF of wire in the schematic benches. Pad, ESD and board
capacitance add to the load and belong to the integrator. At XI and XO they add to the crystal's
load and pull the frequency by about C1 dCL / (2 (C0 + CL)^2). For example, 1 pF to ground on
each pin adds 0.5 pF to CL, which lowers a 25 MHz crystal of C1 = 5 fF and C0 = 3 pF by about
10 ppm.

Using the macro
---------------

Crystal
~~~~~~~

The crystal is an AT-cut fundamental-mode part specified for an 8 pF load. We design and verify
with these motional parameters:

.. list-table::
   :header-rows: 1

   * - Range
     - C0
     - C1
     - R1, largest
   * - 10 MHz
     - 2 pF
     - 5 fF
     - 150 ohm
   * - 25 MHz
     - 3 pF
     - 5 fF
     - 60 ohm

Because C2 equals C3, the voltage across the crystal is the gate's peak-to-peak swing, and the
drive level is R1 (w (C0 + CL) Vpp)^2 / 2. This is a formula, not a simulated power. At the
closed-loop amplitudes of the system benches it gives:

.. include:: datasheet_drive.rst

At the specification's ceiling of 0.9 Vpp the 25 MHz crystal would take 73 uW, so we ask for a
crystal rated 100 uW. With the boost off, abs(Rneg) at the pins is at least four times these R1
(rows ``rneg_10m`` and ``rneg_25m``).

The model's records run (``benches/model.py records``) starts each range with one, three and
four times the R1 above at every corner. The table gives the time to CLOCK_READY. A run whose
gate compresses under the flag's rise with the boost on never flags, and its compressed amplitude
is given instead. A run whose flag rose and fell again without CLOCK_READY is marked not ready.

.. include:: datasheet_model_startup.rst

The records benches ``overtone_25m`` and ``overtone_10m`` read the pins with the boost on, at the
range's frequency and at three times it, where the crystal's third overtone lies. Only C0 and the
test current are across the pins. The decks print -Re(Z), which is abs(Rneg) where the resistance
is negative. A negative figure means that the pins show loss at that frequency, so no overtone
can start there. Otherwise an overtone whose own R1 is under the figure could start along with
the fundamental.

.. include:: datasheet_overtone.rst

Reference current
~~~~~~~~~~~~~~~~~

IBIAS takes 10 uA into an NMOS diode.

.. include:: datasheet_ibias.rst

The amplifier's current is a whole number of mirror units of IBIAS, less the regulator's cut, so
a reference that is 10% high starts the crystal with 10% more current. The regulated amplitude
moves far less. The system benches step IBIAS from 10 to 13 uA with the loop closed, and the
step column of the loop table below gives the change of amplitude at each corner. The
reference's own noise enters the amplifier's current (see the phase-noise estimate).

Power-up and enable
~~~~~~~~~~~~~~~~~~~

EN can rise after VDD, or be tied to VDD. In both cases CLOCK_READY stays low through the supply
ramp (row ``powerup_ready_low``), and the amplifier's and squarer's biases settle within the
``bias_startup`` figure after the later of the two. The boost is then on at once, and CLOCK_READY
rises after the flag, 1024 cycles of count, the boost step-down and a further 256 cycles. A ready
clock therefore never sees the handover.

CLK can carry a runt of about a nanosecond as EN rises, while the squarer's input bias is still
settling, and it runs at the boosted amplitude before CLOCK_READY. We recommend gating the clock
with CLOCK_READY.

RANGE is a static strap. It is gated with EN inside the bias, and must change only while EN is
low, because a change while running would switch mirror units under the regulated loop.

Results
-------

The table gives each row of the specification with its limit and its figure at each corner. The
source says what was simulated: the extracted core (capacitance only, with the squarer and the
interface cells as schematics), a block's schematic alone, or the model. Mismatch rows give the
spread of their samples at the typical corner. A row that stays open is listed in
``signoff/pending`` and described under known limits.

.. include:: datasheet_rows.rst

Start-up
~~~~~~~~

The start-up run on transistors is made at the typical corner. The crystal is kicked to about
1 uV at the gate once the bias has settled, and the envelope grows with the boost on until the
flag, the count and the handover. The model's envelope, where its run is given, is drawn beside
it.

.. include:: datasheet_startup.rst

Negative resistance and load against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The driven benches replace the crystal's motional arm by a sinusoidal current and read abs(Rneg)
and the load at each level, with the boost off as in regulation. Each level is held until
abs(Rneg) has settled. abs(Rneg) stays well above R1 at small swing and falls steeply once the
regulator cuts, which is what holds the amplitude. The load seen by the crystal rises with
amplitude, because the amplifier's gm falls and the gate share of the banks follows its C-V
curve.

.. include:: datasheet_amplitude.rst

Amplitude loop
~~~~~~~~~~~~~~

The loop is measured on the whole circuit, in the system benches (``benches/system_25m.sp`` and
``benches/system_10m.sp``) on the extracted core at every corner. They run on after CLOCK_READY
with the boost off. The envelope is left to settle from the handover for 80 us, the ripple
(rows ``loop_10m`` and ``loop_25m``) is read over the next window, and IBIAS then steps from 10
to 13 uA.

``benches/loop_step.py`` fits two closed-loop poles to the envelope after the step, and reads the
phase margin and crossover of the loop that has them, an integrator with one pole
(w_c / (s (1 + s tau))). The same poles, fitted to the approach before the step, tell how much of
the loop's own settling is left in the ripple window. The drift share is that drift over the
ripple. The window should span at least one period of the crossover, so that the ripple is not
read over a fraction of a swing, and the drift should stay under a fifth of the ripple. Both hold
at tt in both ranges and at ss_n40C_1v62 at 10 MHz, but not at the other corners, where the loop
is slowest, and that item stays open (``signoff/pending``).

.. include:: datasheet_loop_step.rst

Frequency
~~~~~~~~~

The system benches read the clock frequency over the first 120 cycles after CLOCK_READY, at steps
of T/100 or less. The trapezoidal rule lowers a resonance by about (w h)^2/12 at a step h, so
``benches/system.py`` adds that share up over the steps that the run took and takes it out of
the reading. Rows ``main_10m`` and ``main_25m`` judge the circuit's own error, which is the raw
reading less the integrator's share.

The corrected reading is good to about 25 ppm. The running load of the driven bench gives the
circuit's offset more closely: at tt_027C_1v80 it puts the crystal about 5 ppm (10 MHz) and 6 ppm
(25 MHz) under its 8 pF frequency.

.. include:: datasheet_frequency.rst

Duty and power
~~~~~~~~~~~~~~

.. include:: datasheet_duty_power.rst

Phase noise (estimate)
----------------------

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the
phase noise below is an estimate from ``.noise`` at one operating point, not a simulation of the
oscillating circuit. It is made in the 25 MHz range at tt_027C_1v80 by ``benches/noise_25m.sp``::

    signoff sim benches/records.toml noise_25m --corner tt_027C_1v80 --samples 0 -j 1 --out build/records/noise_25m

The deck first runs the oscillator with the crystal at R1 = 60 ohm until the amplitude has
settled, and reads the regulated amplitude, the power in R1 and the mean of the PMOS bias. It
then finds the reference current that holds that bias with no swing, which stands for the
regulator's cut, and runs ``.noise`` there with the motional arm open, so that only C0 lies
across the pins.

We use Leeson's form for the loop's white noise::

    L(df) = 10 log10[ F k T / (2 Ps) (1 + (f0 / (2 QL df))^2) ]

with these assumptions:

- The circuit's noise is the noise current across the pins at 25 MHz. It acts as a voltage in
  series with the motional arm through the pins' impedance in regulation, whose real part is
  -R1 and whose reactance is the bench's small-signal reading.
- F counts that voltage against the thermal noise of R1, at 300 K.
- Ps is the power in R1, from the motional current of the regulated run.
- QL is half the crystal's own Q (wL1/R1 with R1 = 60 ohm). In steady state the circuit's
  negative resistance meets R1, and with F and Ps taken as above this is the form that follows
  from the series loop, where the noise voltage drives the arm's reactance 2 L1 dw.
- Leeson's empirical flicker corner is replaced by the frequency pushing of the amplifier's own
  low-frequency current noise. The deck reads the noise current into XO, which includes the
  mirror and reference noise times the mirror ratio, and the frequency change when 5 uA are
  taken out of the amplifier. The amplitude loop would pull the bias back below its bandwidth,
  which the estimate leaves out, so the close-in figures are pessimistic. With K the pushing in
  Hz/A and i(df) the current noise density at the offset, this term is (K i(df))^2 / (2 df^2).
- The squarer's own input noise at 25 MHz, against the gate's amplitude, adds a floor of
  S / A^2. Its noise above half the clock frequency folds into the band where the squarer
  decides at each crossing, which can raise that floor by a few dB.
- The bench crystal is an ideal RLC. A real crystal's own frequency flicker, often the largest
  term at 1 kHz, is not counted.

The estimate is the sum of the three terms, as powers.

.. include:: datasheet_noise.rst

Layout and area
---------------

.. include:: datasheet_area.rst

.. figure:: haaxo_core_layout.png
   :width: 100%

   The drawn core (``make picture``).

Known limits
------------

- The phase margin is read from a fit of two closed-loop poles to one step of the envelope. The
  real loop has more poles (the regulator's filter, the bias and the self-bias at XI), so the
  figure is that of the second-order loop that best matches the step, not a loop-gain
  measurement.
- The vpp rows read the regulated amplitude from the driven benches, and the system benches give
  the closed-loop amplitude under `Duty and power`_. Any difference between the two that still
  stands is listed in ``signoff/pending``.
- The model holds the specification's start-up rows at every corner, but the large signal leaves
  less margin than the small-signal abs(Rneg). A crystal of four times the nominal R1 can
  compress with the boost on, under the flag's rise, and never reach CLOCK_READY. The corners
  where it does so are named under the model's start-up table above.
- The logic's power comes from OpenROAD's ``report_power`` on the routed logic at the typical
  Liberty corner, with the activity of a model run from the flag's rise to CLOCK_READY, the busiest
  stretch. It is an upper bound for steady running.

Every open item, as ``signoff/pending`` stands when the tables were written:

.. include:: datasheet_open.rst

Where the figures come from
---------------------------

The results table, the start-up, amplitude and loop plots, the IBIAS voltage, the frequency
error, duty and power come from one ``signoff run`` of ``signoff/haaxo.toml``, and the area from
``signoff/haaxo_core.toml``, which also holds the core's DRC, LVS and extraction. The noise
estimate, the overtone table and the model's start-up against R1 are recorded runs outside CI
(``benches/records.toml``, run by ``make records``). ``make datasheet`` runs the generator on
those out folders::

    python3 doc/datasheet.py build/signoff/haaxo build/signoff/haaxo_core build/records/noise_25m \
        build/records/model_records build/records/overtone_25m.* build/records/overtone_10m.*

``make datasheet RUN=FOLDER`` takes the two configurations' runs from FOLDER instead of
``build/signoff``, for example the out folder of a CI run.

A figure comes from the first folder on the command line that holds it. The generator stops
with a message when a folder, a raw file or a values file is missing or cannot be read, or a
figure is missing or not a number, rather than draw an empty plot. The overtone and model
records are optional, and where their folders are not given the datasheet says so in their
place. The logic's power, which its flow prints, goes beside the run power when the flow's run
is among the folders.
