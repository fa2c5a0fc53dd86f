Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below has its failing case, its severity, the fix in the design, and the row or run
that covers it. A second set of cases, found later by reading the plan, follows the first.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_n40C_1v62 a PMOS gate capacitor to VDD sits below threshold, so CL falls to 6.0 to
       6.9 pF.
     - Serious
     - The non-MIM share is nfet_01v8 with its gate on VDD and its channel and isolated p-well on
       the pin. MIM is at most 55% of each bank.
     - Rows cload_10m and cload_25m at the four corners. The C-V sweep ``capacitor_cv`` at the
       crossings (``make crossings``), recorded in ``doc/records.rst``.
   * - R2
     - A MOS pseudo-resistor for the XO-XI self-bias takes 0.2 to 90 ms to settle.
     - Serious
     - 2 Mohm of res_high_po.
     - Row bias_startup (``powerup``).
   * - R3
     - A squarer self-biased by one feedback device settles where duty times VDD equals the trip
       point, which misses 45 to 55%.
     - Serious
     - The input is biased through kit poly from a shorted replica inverter.
     - Rows duty_10m and duty_25m. The squarer alone at 0.4 Vpp at ss_n40C_1v62 and ff_085C_1v98,
       recorded in ``doc/records.rst``.
   * - R4
     - A cut taken from the amplifier's current keeps the supply current up (729 uW) and shuts the
       amplifier off at handover.
     - Serious
     - The cut is taken from the reference at the PMOS diode, and boost steps off one unit per 32
       cycles, 256 cycles before CLOCK_READY.
     - Row power_25m. Duty and ripple in the system benches are judged from CLOCK_READY on.
   * - R5
     - A crystal whose R1 grows after storage (180 or 240 ohm at 25 MHz) settles below the flag
       after handover while CLOCK_READY stays high.
     - Serious
     - A lost flag brings boost back at once and drops CLOCK_READY, and the sequence restarts.
     - ``make records``: bench ``handover`` with R1 = 180 ohm at ss_085C_1v62, where CLOCK_READY
       rises once and stays (R12), and the model's start-up at 3 and 4 times R1 at every corner
       in both ranges (R27), both in ``doc/records.rst``. A 25 MHz crystal of 240 ohm never
       flags at ss_085C_1v62, which the datasheet states.
   * - R6
     - With EN tied high through the supply ramp the flops start anywhere, so CLOCK_READY can
       start high.
     - Serious
     - Reset is EN low or bias_ok low.
     - Project row powerup_ready_low and row logic_reset (the Icarus reset test).
   * - R7
     - The transistor start-up bench never starts from 1 uV: the enable step kicks the crystal to
       80 uV, and device bypass freezes microvolt signals.
     - Serious
     - The motional arm closes, uncharged, once the bias has settled, and an EMF in series kicks
       it to about 1 uV. Device bypass is off. The settle time is added from the same run.
     - Row main_tt and project row startup_efold (``startup_tt``).
   * - R8
     - The CI budget left out the faults, and 90 s amplitude runs exceed the 30 minute aim.
     - Serious
     - Amplitude runs take ten drive steps at T/30, 0.6 to 1.5 minutes each. Repeated unit
       devices are one instance each.
     - The CI wall time, printed by ``make test``: 1232 s (20.5 minutes) for the run named in
       ``README.md``, faults included, on 8 cores with nothing else running.
   * - M1
     - 0.62 Vpp at 25 MHz needs at least 111 uA of amplifier current, not 100 uA.
     - Minor
     - The regulated budget is 130 to 155 uA.
     - Row power_25m.
   * - M2
     - The drive level is 34 uW at 27 C, not 20 uW.
     - Minor
     - The amplitude bench reports it as drive_uw.
     - ``amplitude_25m`` (drive_uw, printed, no row).
   * - M3
     - An open IBIAS pin with EN low flies to 100 V and spikes the mirror on re-enable.
     - Minor
     - IBIAS is steered into a dummy diode with EN low.
     - The steering switches in ``haaxo_bias``. No bench row.
   * - M4
     - The CL reading falls with gm through the bridging capacitance.
     - Minor
     - The banks are centred for the zero-amplitude reading.
     - Project rows cload_run_10m and cload_run_25m (below, case 1).
   * - M5
     - XO reaches VSS at large swing, and 80 uA does not reach the hot 10 MHz amplitude.
     - Minor
     - C2 may be up to 1.5 times C3, and the 10 MHz ceiling is 110 uA.
     - Rows vpp_10m and duty_10m.

Bad inputs (no crystal, only its C0, and IBIAS open) are not a finding of the review, but the
specification asks what the circuit does with them: ``make records`` runs both, recorded in
``doc/records.rst``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The banks centred to read 8.1 pF at zero amplitude leave the running load at about 8.4 pF,
       8.97 pF with high capacitors, while the row passes.
     - Serious
     - The zero-amplitude reading is centred at 7.9 pF, and the load is also read at the
       regulated amplitude from the quadrature voltage of the driven bench.
     - Project rows cload_run_10m and cload_run_25m (``amplitude_*``).
   * - 2
     - The ripple row can pass on an amplitude loop that oscillates slowly, because the window is
       short against the loop's period.
     - Serious
     - The regulator's filter has a time constant of 1.39 us (``regulator_drive`` at tt), so its
       pole sits well above the loop's crossover. The system benches now step IBIAS from 10 to
       13 uA once the loop has settled and read the ripple over at least one period of the
       crossover before the step (R21).
     - Project rows loop_margin_10m and loop_margin_25m (``system_*``), and the window left open
       at the hot corners (loop_window).

Review of the first whole circuit
---------------------------------

The circuit as built was read at its first landing: the netlists, the driven benches' steps and
a CI run on the schematic, with every transistor row met at the four corners. Figures below are
from the CI run named in ``README.md`` unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - ``make test`` took 45 to 71 minutes on 8 cores, about 370 CPU-minutes, because the system
       runs kept a step of T/250 for thousands of cycles. ``startup_tt`` started from 0.21 uV,
       not 1 uV.
     - Serious
     - The system benches take T/25 until CLOCK_READY, T/250 or less only for the 130 cycles that
       the frequency needs, and stop 55 us (25 MHz) or 75 us (10 MHz) after CLOCK_READY. The
       driven benches take T/30. XSPICE's trtol is set back to ngspice's own 7. The start-up run
       kicks the arm to 1 uV at the gate. The extracted core's parallel fingers are merged.
     - The CPU-minutes that ``make test`` prints for each bench and in total. The CI run named in
       ``README.md`` took 128 CPU-minutes and 20.8 minutes on 8 cores, its longest run 9.3
       minutes, and ``startup_tt`` 8.9 minutes from 1.01 uV.
   * - R10
     - The driven steps straddled a cliff in abs(Rneg) 0.126 Vpp apart, so the straight line
       between them decided ``vpp_v`` to about 10%.
     - Serious
     - A coarse pass finds the bracket and a second pass in the same deck steps across it, about
       0.012 Vpp apart. ``amplitude.py`` fails when no two fine steps within 0.02 Vpp bracket R1.
       The coarse levels reach 0.85 Vpp, so the hot slow corner is bracketed too. The system
       benches print the closed-loop amplitude beside it.
     - Rows vpp_10m, vpp_25m and their mismatch rows. The closed-loop amplitudes and the
       differences are in ``README.md``. The levels now settle before they are read (R19, R20).
   * - R11
     - The running load read 8.65 pF at ss_085C_1v62 before extraction, and the extraction adds
       about 1 pF to each pin.
     - Serious
     - The MIM units went from 19.9 to 18 um, centred on the extracted figures, and then to
       18.6 um when the crossings read 7.06 pF at zero amplitude.
     - Rows cload_10m, cload_25m, cload_run_10m and cload_run_25m on the extracted core, and the
       crossings in ``doc/records.rst`` (6.98 to 8.78 pF; under 7.2 pF only at 10 MHz and zero
       amplitude at fast and cold, R28).
   * - R12
     - A crystal of three times the nominal R1 settled under the flag (0.48 against 0.51 Vpp at
       ss_085C_1v62), so CLOCK_READY never rose.
     - Serious
     - The flag rises at about 0.52 and falls at about 0.39 of the regulated amplitude.
     - Weak-crystal runs in ``doc/records.rst``: at the four corners in both ranges on the
       schematic, and at ss_085C_1v62 on the present extracted core (``make records``), where
       CLOCK_READY rises once and stays, boost stays off and the duty is 50.98%.
   * - R13
     - No run showed the amplitude loop's stability.
     - Serious
     - The driven bench can give the slope of abs(Rneg) at R1 and the circuit's own response to a
       step between two long levels, for the margin of the loop w_c H(s)/s with
       w_c = A0 S / (2 L1), but only with long levels. A closed-loop reference step is run at
       ss_085C_1v62 in both ranges.
     - Rows loop_margin_10m and loop_margin_25m at the four corners, from the reference step in
       the system benches (R21).
   * - R14
     - Mismatch could lift the flag to the regulated amplitude, or move the squarer's duty, and
       no run covered either.
     - Serious
     - None needed in the circuit.
     - Rows flag_ratio_mismatch (at most 0.8) and duty_mismatch (45 to 55%), 16 samples each.
   * - R15
     - ``haaxo_regulator`` held an ideal 10 fF wire estimate, which LVS refuses.
     - Minor
     - The estimate left the block. The extraction now gives the wiring. The pins' 50 fF estimates
       to the pads stay in the decks, marked as outside the core.
     - LVS of the core (``signoff/haaxo_core.toml``).
   * - R16
     - Not every block had run at the crossings of the specification's ranges.
     - Serious
     - The power-up bench averages each node over the crystal's period, because an oscillation
       starting up at ss_n40C_1v98 read as a bias still moving. The MIM units grew to 18.6 um for
       the load at the fast cold crossing.
     - ``make crossings``, recorded in ``doc/records.rst``. The 25 MHz driven bench at
       ff_n40C_1v98 first gave no figure (its fine steps 0.0216 Vpp apart) and gave 0.628 Vpp
       once it stepped at T/25.
   * - R17
     - A 1 uA sense unit raced an always-on PMOS of 0.5 to 1 uA to clear the flag without bias.
     - Serious
     - The clear follows the inverse of BIAS_OK, so no ratio is left.
     - ``regulator_drive`` at ff_n40C_1v98 in ``doc/records.rst`` and row flag_ratio_mismatch,
       where the flag must rise in every sample.

Review of the drawn core
------------------------

The drawn core, the model, the logic's flow and the datasheet were read at their landing, with a
CI rerun on a fresh clone of f30a8d5. Figures below are from the CI run named in ``README.md``
unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - A driven level's abs(Rneg) approached its settled value over 20 to 60 us, and then wandered
       by about 2 ohm for hundreds of microseconds.
     - Serious
     - The attenuator's bias resistor went from 2 Mohm to 95 kohm, which took the regulator's
       own loop out of the detector's bias corner, and the self-bias resistor from 250 to
       120 kohm (``doc/design_notes.rst``).
     - The 300 us levels before and after, ``settling_25m`` and ``settling_10m`` in
       ``doc/records.rst``.
   * - R20
     - The driven bench read its levels before they settled, 9 to 24% above the closed loop.
     - Serious
     - The driven bench reads each level once it has settled, prints how far abs(Rneg) moved
       over the read window and refuses a level that moved by more than 2% of R1.
     - Rows vpp_10m, vpp_25m and their mismatch rows. ``README.md`` prints the driven and the
       closed-loop amplitude side by side.
   * - R21
     - The ripple rows read a window a tenth of the loop's settling, and the margin rows had no
       figure.
     - Serious
     - The system benches let the envelope settle after the handover, read the ripple over at
       least one period of the loop's crossover, then step IBIAS from 10 to 13 uA and fit the
       envelope's response with two closed-loop poles. The regulator's cut gain went from six
       to nine times its excess current, which raised the 10 MHz loop's crossover from about
       13 krad/s, and the attenuator's bias resistor went on to 95 kohm so that the regulator's
       inner loop does not ring.
     - Rows loop_10m and loop_25m, and project rows loop_margin_10m and loop_margin_25m at the
       four corners. The system benches print the window over the crossover period and the
       approach left in it. At the hot corners the window is shorter than a period, which stays
       listed (loop_window). The long closed-loop confirmation is in ``doc/records.rst``.
   * - R22
     - CLOCK_READY stays high down to the flag's fall, but duty was read only at 0.4 Vpp and above.
     - Serious
     - None needed in the circuit: at 0.19 Vpp drive the squarer gives 45 to 55% at every corner
       and in every sample.
     - Project rows duty_fall and duty_fall_mismatch (``squarer_drive`` at 0.19 Vpp).
   * - R23
     - The frequency error was mostly the trapezoidal rule's own lowering of the resonance.
     - Minor
     - ``system.py`` works out the integrator's share from the steps it read the frequency over
       and gives ``freq_error_ppm`` less that share, with the raw reading beside it.
     - Rows main_10m and main_25m (``freq_error_ppm``, ``freq_raw_ppm``, ``integrator_ppm``).
   * - R24
     - The bench crystal's open arm charged C1 through the switch's off resistance.
     - Minor
     - The arm's far end is held on XI until it is connected, and the start-up run dropped its
       cosine kick.
     - Row main_tt and project row startup_efold; ``tests/test_crystal.py``.
   * - R25
     - The model read the flag's fall 13% below ``regulator_drive``.
     - Minor
     - Both read the fall on two ramp rates and take out the flag's own lag.
     - ``model_25m`` (``flag_fall_vpp``) and ``regulator_drive`` (``fall_vpp``), within 2.3% of
       each other at the four corners in ``signoff sim`` runs made before the detector's bias
       resistor went from 220 to 95 kohm, not repeated after it.
   * - R26
     - The IBIAS pin voltage and the overtones were not stated.
     - Minor
     - None needed in the circuit.
     - ``ibias_v`` in the AC benches, and ``overtone_25m`` and ``overtone_10m`` in ``make records``;
       both in the datasheet.
   * - R27
     - Four times R1 had been run at one corner in one range.
     - Minor
     - None in the circuit. The datasheet names the corner where a crystal of 240 ohm at 25 MHz
       never flags.
     - ``model_records`` at the four corners in both ranges, ``doc/records.rst``.
   * - R28
     - At fast, cold, low-capacitor corners the 10 MHz load reads 7.00 pF.
     - Minor
     - None kept: a longer or split self-bias resistor and a quarter-MIM bank each cost more
       elsewhere.
     - Row cload_10m_crossings, out of reach.
