* Haaxo bias: reference diodes, unit mirror, range and boost switches, bias_ok flag

.subckt haaxo_bias IBIAS EN RANGE BOOST0 BOOST1 BOOST2 BOOST3 BOOST4 BOOST5 BOOST6 BOOST7 CUT
+ NBIAS PBIAS PRANGE PBOOST0 PBOOST1 PBOOST2 PBOOST3 PBOOST4 PBOOST5 PBOOST6 PBOOST7 BIAS_OK VDD VSS

* Enable
xen_p en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference steering
* With EN low the pin current goes into a dummy diode of the same size, so the bench pin stays
* at the diode voltage and the mirror sees no spike on re-enable. The switches are low-Vt because
* their source sits at the diode voltage. A standard nfet_01v8, with its body effect, lifted the
* pin to 2.5 V at ss_n40C_1v62.
xsteer_on IBIAS EN NBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsteer_off IBIAS en_n dummy VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy dummy dummy VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
xnbias_off NBIAS en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS reference diode, ten 1 uA units
* One instance counts the units with m and mult, so current and mismatch are those of ten.
xref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10

* NMOS mirror, ten units into the PMOS diode
xmirror CUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10

* PMOS diode
* The diode is a unit of the load array in haaxo_amplifier, where it is drawn among the load
* units. The regulator sources its cut into CUT, so the diode carries 10 uA less the cut.

* Diode link and EN-low pull-ups
* The link opens with EN low so that PBIAS can be pulled to VDD. Its few hundred ohms against
* 12 pF on PBIAS leave the diode loop heavily damped.
xlink CUT EN PBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbias_off PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcut_off CUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PBIAS decoupling, 2 pF to VDD
* Holds the unit Vsg when range and boost units switch in and take charge from PBIAS.
xdecouple PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Range and boost switches
* The pass and pull-up devices are L = 0.5 um to keep their leakage out of PBIAS at ff_085C_1v98.

* RANGE switch, gated with EN because RANGE is a static strap
xrange_nand_pa range_sel_n RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrange_nand_pb range_sel_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrange_nand_na range_sel_n RANGE range_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrange_nand_nb range_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrange_inv_p range_sel range_sel_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrange_inv_n range_sel range_sel_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrange_pass PRANGE range_sel PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrange_off PRANGE range_sel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Boost switches
* The logic holds every BOOST low while EN is low, so these need no EN gate of their own.
xboost0_pass PBOOST0 BOOST0 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost0_off PBOOST0 BOOST0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost1_pass PBOOST1 BOOST1 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost1_off PBOOST1 BOOST1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost2_pass PBOOST2 BOOST2 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost2_off PBOOST2 BOOST2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost3_pass PBOOST3 BOOST3 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost3_off PBOOST3 BOOST3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost4_pass PBOOST4 BOOST4 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost4_off PBOOST4 BOOST4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost5_pass PBOOST5 BOOST5 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost5_off PBOOST5 BOOST5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost6_pass PBOOST6 BOOST6 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost6_off PBOOST6 BOOST6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xboost7_pass PBOOST7 BOOST7 PBIAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost7_off PBOOST7 BOOST7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias_ok delay
* One 1 uA unit discharges 2.9 pF from VDD against a 4 Mohm leak, for about 4 us to the Schmitt
* threshold. The capacitor goes to VDD, so the node follows a supply ramp and bias_ok stays low.
* With IBIAS open the leak holds the node at VDD.
xflag_unit flag NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_reset flag EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_hold flag VDD sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xleak00 VDD leak01 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak01 leak01 leak02 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak02 leak02 leak03 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak03 leak03 leak04 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak04 leak04 leak05 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak05 leak05 leak06 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak06 leak06 leak07 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak07 leak07 leak08 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak08 leak08 leak09 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak09 leak09 leak10 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak10 leak10 leak11 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak11 leak11 leak12 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak12 leak12 leak13 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak13 leak13 leak14 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak14 leak14 leak15 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak15 leak15 leak16 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak16 leak16 leak17 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak17 leak17 leak18 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak18 leak18 leak19 VSS sky130_fd_pr__res_high_po w=0.35 l=215
xleak19 leak19 flag VSS sky130_fd_pr__res_high_po w=0.35 l=215

* Schmitt trigger
xschmitt_n1 schmitt_n flag VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmitt_n2 schmitt flag schmitt_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmitt_nf VDD schmitt schmitt_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmitt_p1 schmitt_p flag VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xschmitt_p2 schmitt flag schmitt_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xschmitt_pf VSS schmitt schmitt_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffer
xok_p1 ok_n schmitt VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_n1 ok_n schmitt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_p2 BIAS_OK ok_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_n2 BIAS_OK ok_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends haaxo_bias
