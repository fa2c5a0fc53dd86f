Load at fast and cold: a longer self-bias resistor
==================================================

The first of three attempts to hold the 10 MHz load at zero amplitude over 7.2 pF at fast
transistors with low passives, -40 C and 1.62 V, where it reads 7.00 pF. Run on 2026-12-25 on the
circuit of commit c0f9e43, on the extracted core.

The four segments of the self-bias resistor in ``spice/haaxo_amplifier.spice`` and the joined
resistor of the merged extraction were lengthened alike, and ``ac_10m`` was run at
ff_085C_1v98 with ``--at temp=-40 --at vdd=1.62``:

.. list-table::
   :header-rows: 1

   * - Joined length (um)
     - About (kohm at tt)
     - Load, 10 MHz (pF)
     - Load, 25 MHz (pF)
   * - 107, as drawn
     - 110
     - 7.00
     - 7.27
   * - 214
     - 220
     - 7.19
     - 7.34
   * - 428
     - 440
     - 7.29
     - 7.38
   * - 856
     - 880
     - 7.35
     - 7.40

The gate's DC level then settles more slowly. With 268 um (about 280 kohm),
``signoff sim benches/records.toml settling_25m --corner tt_027C_1v80 --at drive=1.07m`` read
abs(Rneg) of 72.0, 54.8 and 53.8 ohm at 10, 20 and 50 us against a final 54.4 ohm, and the
ten-cycle means stayed within 2% of R1 only after 255.6 us, against 17.2 us as drawn. That
worsens the open item driven_level_settling many times over, so the change was not kept.
