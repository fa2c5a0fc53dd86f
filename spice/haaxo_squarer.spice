* Haaxo squarer: AC-coupled inverter chain biased at its own trip point

.subckt haaxo_squarer XI EN CLK VDD VSS

* Enable inverse
* Minimum sizes, since it only drives the headers and clears
xenable_n_p enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xenable_n_n enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Coupling from the gate
* 0.8 pF against about 55 fF on the gate node passes 0.9 to 0.95 of the XI swing, and XI sees 45 to 75 fF
xcoupling XI gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Bias resistor
* 500 kohm puts the high-pass corner at 0.34 to 0.55 MHz and settles the bias in 2 to 3.5 us.
* Four segments put an eighth of the poly's capacitance to substrate on the gate node, not half.
xbias_1 bias bias_1 VSS sky130_fd_pr__res_high_po w=0.35 l=127.4
xbias_2 bias_1 bias_2 VSS sky130_fd_pr__res_high_po w=0.35 l=127.4
xbias_3 bias_2 bias_3 VSS sky130_fd_pr__res_high_po w=0.35 l=127.4
xbias_4 bias_3 gate VSS sky130_fd_pr__res_high_po w=0.35 l=127.4

* Replica
* Headers at L = 0.35 leak under 0.1 nA at ff_085C_1v98 (L = 0.15 leaks 50 nA/um there).
* A narrow header slows the first stage's rising edge at ss_n40C_1v62, so both are 4 um wide.
xreplica_header replica_source enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 1.68/2 sets 1.5 to 12.5 uA of class-A current, and its 3.4 um2 holds the duty sigma near 0.6%.
* The lvt PMOS keeps that current at 1.5 uA at ss_n40C_1v62, where pfet_01v8 would give 25 nA.
xreplica_p bias bias replica_source VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xreplica_n bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* First stage
* Device for device the replica's, since any offset between the two moves the duty
xfirst_header first_source enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfirst_p first gate first_source VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfirst_n first gate VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* Second stage
* Same P/N ratio at a quarter of the width and half the length, so that it loads the slow first stage lightly
xsecond_p second first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_n second first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Enable gate
* 2/0.15 drives the driver's 45 fF of gate in 0.25 to 0.35 ns
xgate_p_a third second VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgate_p_b third EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgate_n_a third second gate_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgate_n_b gate_stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Output driver
* The PMOS is at L = 0.35 because it holds off VDD while EN is low.
* 12 um of it against 2 um of NMOS gives edges of 0.2 to 0.5 ns into 100 fF and a kit buffer.
xdriver_p CLK third VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16
xdriver_n CLK third VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Disabled state
* Small clears suffice, because XI is also pulled to VSS while EN is low and only leakage reaches these nodes
xgate_clear gate enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfirst_clear first enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends haaxo_squarer
