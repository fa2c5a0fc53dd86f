* Haaxo amplifier: NMOS transconductor with a unit PMOS current-source load

.subckt haaxo_amplifier XI XO EN CUT PBIAS PRANGE PBOOST0 PBOOST1 PBOOST2 PBOOST3 PBOOST4 PBOOST5
+ PBOOST6 PBOOST7 VDD VSS

* Transconductor
* 48 fingers of 5 um at L = 0.5 um stay in moderate inversion, for 2.0 mS at 110 uA and 4.5 mS
* at 280 uA at ss_085C_1v62. Its Cgd of about 60 fF bridges the pins.
xgm XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* Bias diode
* The diode of the bias mirror sits in the load array, so that every unit matches it. The link
* to PBIAS and the EN-low pull-ups are in haaxo_bias.
xdiode CUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Load units
* Each unit is an exact copy of the diode and carries the diode current (10 uA less the cut). W = 16 um keeps the diode's Vsg low enough for the NMOS mirror to hold
* 0.3 V at ss_n40C_1v62, and L = 2 um keeps each unit under 1 uS of output conductance.

* Base units
* Each group of units is one instance whose m and mult count its units, so the current and
* the kit's mismatch (divided by the square root of mult) are those of the separate units that
* the layout draws. It keeps the transient benches fast.
xbase XO PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 mult=11 m=11

* Range units, on in the 25 MHz range
xrange XO PRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 mult=17 m=17

* Boost units
xboost0 XO PBOOST0 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost1 XO PBOOST1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost2 XO PBOOST2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost3 XO PBOOST3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost4 XO PBOOST4 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost5 XO PBOOST5 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost6 XO PBOOST6 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xboost7 XO PBOOST7 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Self-bias
* Four segments of 26.75 um at 0.35 um give about 110 kohm at tt. In large swing the gate's DC
* level settles with about this resistor times C3, 2 us at tt, and that lag sits inside the
* amplitude loop and every driven reading, so the resistor is no larger: at about 280 kohm a
* driven level at 25 MHz stayed outside 2% of R1 for 250 us at tt. Across the pins it adds
* about 3 ohm of loss in regulation at 25 MHz and 23 ohm at 10 MHz. At zero amplitude, where
* abs(Rneg) is over 1 kohm at 10 MHz, it lowers the load reading by about 0.46 pF at fast and
* cold.
xbias00 XO bias01 VSS sky130_fd_pr__res_high_po w=0.35 l=26.75
xbias01 bias01 bias02 VSS sky130_fd_pr__res_high_po w=0.35 l=26.75
xbias02 bias02 bias03 VSS sky130_fd_pr__res_high_po w=0.35 l=26.75
xbias03 bias03 XI VSS sky130_fd_pr__res_high_po w=0.35 l=26.75

* Enable
xen_p en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pin clamps, EN low
xclamp_xi XI en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_xo XO en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends haaxo_amplifier
