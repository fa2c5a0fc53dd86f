Load at fast and cold: a split self-bias resistor
=================================================

The second of three attempts to hold the 10 MHz load at zero amplitude over 7.2 pF at fast
transistors with low passives, -40 C and 1.62 V. Run on 2026-12-25 on the circuit of commit
c0f9e43, on the extracted core, with ``ac_10m`` at ff_085C_1v98 and ``--at temp=-40 --at vdd=1.62``.

The joined self-bias resistor of the extraction was lengthened to 10,700 um (about 12 Mohm,
nearly open) and ideal parts were added in the deck, so that only the topology changed. A split
resistor moves its conductance from across the pins onto each pin, to the capacitor's ground.

.. list-table::
   :header-rows: 1

   * - Across the pins
     - Load, 10 MHz (pF)
     - Load, 25 MHz (pF)
   * - nothing
     - 7.47
     - 7.49
   * - 120 kohm
     - 7.15
     - 7.37
   * - 60 + 60 kohm, 0.5 pF to ground between them
     - 7.26
     - 7.40
   * - 60 + 60 kohm, 2 pF to ground between them
     - 7.23
     - 7.39
   * - 60 + 60 kohm, 8 pF to ground between them
     - 7.20
     - 7.38

The split gains about 0.1 pF over the same resistance across the pins, and the kit's resistor
reads lower still at the low corner (7.00 pF as drawn), so the row would stay under 7.2 pF. It
was not drawn.
