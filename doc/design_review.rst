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
     - ``make records``: bench ``handover`` (the system deck, 600 us at T/50) with R1 = 180 and
       240 ohm at ss_085C_1v62, recorded in ``doc/records.rst``: the amplitude stays under the
       flag with boost on, so CLOCK_READY never rises. Open in ``signoff/pending``
       (weak_crystal).
   * - R6
     - With EN tied high through the supply ramp the flops start anywhere, so CLOCK_READY can
       start high.
     - Serious
     - Reset is EN low or bias_ok low.
     - Project row powerup_ready_low. The logic's reset test (logic_reset) is not built yet.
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
     - Amplitude runs take six drive steps at T/50, about 2.3 minutes each. Repeated unit
       devices are one instance each.
     - The CI wall time, printed by ``make test``: 2839 s (47 minutes) for the run on commit
       c781b1e on 2026-12-24, on 8 cores, two of which carried recorded runs for most of it,
       and 2683 s (45 minutes) for the run on commit 8e47c83 with nothing else running. The 30
       minute aim is not met.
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
       pole sits about 70 times above the loop's crossover near 26 krad/s, set by the crystal's
       envelope (270 us at 25 MHz, 676 us at 10 MHz) and a loop gain near 7. The loop is then
       close to first order; by our estimate the XO-XI self-bias adds a pole near 67 krad/s,
       which costs about 20 degrees of margin. A bias-step run over two loop periods, in both ranges, is not built
       yet.
     - ``signoff/pending`` (loop_step).
