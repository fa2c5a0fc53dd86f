.. Written by doc/datasheet.py from signoff/pending. Do not edit.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - ``haaxo:spec:loop_margin_10m``
     - no phase_margin_deg is made in the ordinary driven run: its levels end before abs(Rneg) settles (the regulator and the bias take 15 to 20 us together, the levels 3 us), and the long loop levels that gave 87.3 degrees at ff_085C_1v98 cost 5 CPU-minutes a run and still drift at tt; the closed-loop reference step at ss_085C_1v62 (make records) overshoots by 4.1% of its excursion, about 65 degrees for a two-pole loop; the model's reference step in model_10m overshoots by 7.2% there in the CI run named in README.md
   * - ``haaxo:spec:loop_margin_25m``
     - as loop_margin_10m; the closed-loop reference step at ss_085C_1v62 (make records) overshoots by 5.4% of its excursion, about 63 degrees for a two-pole loop; the model's reference step in model_25m overshoots by 3.1% there in the CI run named in README.md
   * - ``amplitude_settling``
     - the driven bench reads vpp_v 9 to 24% above the amplitude that the closed loop settles to in the CI run named in README.md (0.715 against 0.628 Vpp at tt, 25 MHz; 0.650 against 0.527 Vpp at ss_n40C_1v62, 25 MHz), because the regulator and the bias need 15 to 20 us to settle and each level lasts 3 us; the model benches' own driven levels of 13 and 8 us read 0.661 and 0.552 Vpp there, still 5% above the closed loop; the vpp rows pass on these readings, and three recorded attempts (doc/records.rst) have not settled the levels within the CPU budget
