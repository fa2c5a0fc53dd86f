Haaxo datasheet
===============

Haaxo is a Pierce crystal oscillator macro for SKY130 on 1.8 V devices. It turns an external
AT-cut fundamental-mode crystal into the reference clock of a network or optical-link chip, in a
10 MHz or a 25 MHz range with an 8 pF load. A single NMOS amplifier with a PMOS current-source
load starts the crystal with several times the negative resistance it needs. A Vittoz amplitude
regulator then pulls the bias down until the gate swings about 0.6 Vpp, so the crystal is never
overdriven and the regulated run takes a few hundred microwatts. Start-up logic boosts the
amplifier on enable and raises CLOCK_READY once the amplitude has been flagged, counted and handed
over to regulation.

The results, the plots and the noise estimate below are written by ``doc/datasheet.py`` from
signoff runs, and each names the runs it came from. In this revision the results come from the CI
run of commit 99eeaa2 on 2026-12-25, made on a fresh clone whose out folders were
``../ci/main/build/signoff/haaxo`` and ``../ci/main/build/signoff/haaxo_core``, and the loop step
and the noise estimate from the records runs named below.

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
     - The specification holds over this range and from -40 to 85 C.
   * - XI
     - analog
     - Self-biased at the amplifier's gate, about 0.6 Vpp in regulation
     - Crystal pin 1, amplifier gate and C3 (about 16 pF on chip).
   * - XO
     - analog
     - Self-biased through a 250 kohm poly resistor from XI, swinging in antiphase
     - Crystal pin 2, amplifier drain and C2.
   * - IBIAS
     - analog in
     - 10 uA sunk into the pin, which sits at an NMOS diode voltage (about 0.8 V)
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
     - Drive level in regulation
   * - 10 MHz
     - 2 pF
     - 5 fF
     - 150 ohm
     - about 11 uW at 27 C and 16 uW at 85 C
   * - 25 MHz
     - 3 pF
     - 5 fF
     - 60 ohm
     - about 34 uW at 27 C and 49 uW at 85 C

Because C2 equals C3, the voltage across the crystal is the gate's peak-to-peak swing, and the
drive level is R1 (w (C0 + CL) Vpp)^2 / 2. The drive levels in the table are this formula at the
design's regulated amplitude (0.62 Vpp at 27 C and 0.74 Vpp at 85 C), not a simulated figure. The regulated amplitude rises with temperature, and at
the specification's ceiling of 0.9 Vpp the 25 MHz crystal would take 73 uW, so we ask for a
crystal rated 100 uW. With the boost off, abs(Rneg) at the pins is at least four times these R1
(rows ``rneg_10m`` and ``rneg_25m``). A crystal whose R1 has grown to three times its nominal
value still reaches CLOCK_READY and keeps it with the boost off (``doc/records.rst``).

Reference current
~~~~~~~~~~~~~~~~~

IBIAS takes 10 uA. The amplifier's current is a whole number of mirror units of it, less the
regulator's cut, so a reference that is 10% high starts the crystal with 10% more current, while
the regulated amplitude moves far less: a step from 10 to 11 uA with the loop closed moves it by
under 2% at ss_085C_1v62 (see the loop plot below). The reference's own noise enters the amplifier's current
(see the phase-noise estimate).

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
and the load at each level, with the boost off as in regulation. abs(Rneg) stays well above R1
at small swing and falls steeply once the regulator cuts, which is what holds the amplitude.
The load seen by the crystal rises with amplitude, because the amplifier's gm falls and the gate
share of the banks follows its C-V curve.

.. include:: datasheet_amplitude.rst

Amplitude loop
~~~~~~~~~~~~~~

With the loop closed and the boost off, IBIAS steps from 10 to 11 uA at the slowest-settling
corner. The envelope dips within a microsecond, then moves to its new level with one small
overshoot. For an integrator and one pole, an overshoot of 4 to 5% of the excursion means a phase
margin of about 63 to 65 degrees.

.. include:: datasheet_loop_step.rst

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

- The amplitude loop's phase margin has no figure at the corners (rows ``loop_margin_10m`` and
  ``loop_margin_25m``). The driven bench cannot give one, because each of its levels ends before
  the regulator and the bias settle. The closed-loop step above is the evidence we have, at one
  corner.
- For the same reason the driven bench reads the regulated amplitude 9 to 24% above what the
  closed loop settles to. The vpp rows pass on the driven readings, and the system benches give
  the closed-loop amplitude.
- The model holds the specification's start-up rows at every corner, but the large signal leaves
  less margin than the small-signal abs(Rneg). At ss_085C_1v62 a 25 MHz crystal of 240 ohm, four
  times the nominal R1, compresses at 0.331 Vpp with boost on, under the flag's rise, and never
  reaches CLOCK_READY in the model. 180 ohm is ready in 1.25 ms (``doc/records.rst``).
- The logic's power comes from OpenROAD's ``report_power`` on the routed logic at the typical
  Liberty corner, with the activity of a model run from the flag's rise to CLOCK_READY, the busiest
  stretch. It is an upper bound for steady running.

Every open item, as ``signoff/pending`` stands when the tables were written:

.. include:: datasheet_open.rst

Where the figures come from
---------------------------

The results table, the start-up and amplitude plots, duty and power come from one ``signoff run``
of ``signoff/haaxo.toml``, and the area from ``signoff/haaxo_core.toml``, which also holds the
core's DRC, LVS and extraction. The loop step and the noise estimate are recorded runs outside
CI (``benches/records.toml``, run by ``make records``). ``make datasheet`` runs the generator on
those out folders::

    python3 doc/datasheet.py build/signoff/haaxo build/signoff/haaxo_core build/records/noise_25m \
        build/records/loop_step_25m build/records/loop_step_10m

``make datasheet RUN=FOLDER`` takes the two configurations' runs from FOLDER instead of
``build/signoff``, for example the out folder of a CI run.

A figure comes from the first folder on the command line that holds it. The generator stops
with a message when a folder, a raw file or a values file is missing or cannot be read, rather
than draw an empty plot. The logic's power, which its flow prints, goes beside the run power when
the flow's run is among the folders.
