Load at fast and cold: banks of a quarter MIM
=============================================

The third of three attempts to hold the 10 MHz load at zero amplitude over 7.2 pF at fast
transistors with low passives, -40 C and 1.62 V. Drawn in commit b527291: each bank holds five
gate devices of 7 um fingers (700 um of gate in C3, 735 um in C2) under nine MIM units of
13.9 um, in the same outline, with DRC and LVS clean. The gate share keeps its capacitance across
process, so only the smaller MIM share moves with the cap corners.

The whole CI run on commit 3d86cb9 (the same circuit) met every row of the specification, the
load among them:

.. list-table::
   :header-rows: 1

   * - Figure
     - Banks of about 45% MIM (c0f9e43)
     - Banks of a quarter MIM
   * - Load, 10 MHz, zero amplitude, fast, -40 C, 1.62 V
     - 7.00 pF
     - 7.32 pF
   * - Running load, 10 / 25 MHz, ss_n40C_1v62
     - 8.69 / 8.70 pF
     - 8.66 / 8.67 pF
   * - abs(Rneg), 25 MHz, ff_085C_1v98
     - 353 ohm
     - 337 ohm
   * - Envelope ripple, 25 / 10 MHz, ff_085C_1v98
     - 1.48 / 1.21%
     - 2.61 / 2.16%
   * - Loop's fitted drift shares, over the corners that miss 0.2
     - 0.38 to 1.03
     - 0.20 to 1.44
   * - Model, 4 x R1 at 25 MHz, ff_085C_1v98
     - CLOCK_READY at 1.51 ms
     - never flags (0.363 Vpp)
   * - Planted width fault, model start-up at ss_085C_1v62
     - 2.05 ms, caught
     - 1.95 ms, not caught

The left column comes from the whole CI run of commit 5cb6e0a, the model's records of commit
32654e8 and a ``signoff sim`` run of the planted fault on c0f9e43; ``system_25m`` at ff_085C_1v98
and ss_n40C_1v62 and ``system_10m`` at ss_085C_1v62, run again on c0f9e43 on 2026-12-25, gave the
same figures.

The larger capacitance at fast corners lowered abs(Rneg) there, and the envelope after the
handover approached its level more slowly at fast and hot. Because the open item loop_window got
worse, the banks were not kept.
