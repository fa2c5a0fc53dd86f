.. Written by doc/datasheet.py from signoff/pending. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - ``loop_window``
     - the ripple rows loop_10m and loop_25m read the envelope over 140 us (25 MHz) and 240 us (10 MHz) before the reference step; in the system runs of the CI run named in README.md the two-pole fit of the step puts the loop's crossover period inside that window at tt and ss_n40C_1v62 but over it at the hot corners (see doc/records.rst, "Amplitude loop"), where the envelope also still carries part of its approach; a window of one period there costs more CPU time than the budget leaves, and for overdamped responses the fitted crossover is poorly conditioned (11 and 36 krad/s in two tt runs at 10 MHz that differ only in the fine stretch), so no row holds it
   * - ``driven_level_settling``
     - a driven level held from cold comes within 2% of R1 of its final abs(Rneg) 14 to 20 us into the level (make records, settling_25m and settling_10m at tt_027C_1v80 and ss_085C_1v62), not 10 us; what is left is the gate's DC level falling from the zero-amplitude bias through the 120 kohm self-bias resistor; three recorded changes (doc/design_notes.rst) took it from never to this, and the driven bench holds each level until it has settled
