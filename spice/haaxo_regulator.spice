* Haaxo amplitude regulator: Vittoz detector, filter, cut output and amplitude flag
* The detector follows Vittoz, Degrauwe and Bitz, "High-Performance Crystal Oscillator
* Circuits: Theory and Application" (IEEE Journal of Solid-State Circuits, 1988).

.subckt haaxo_regulator XI NBIAS CUT EN BIAS_OK AMP_OK VDD VSS

* Enable inverter
* Minimum size, it only drives two small pull-downs
xenable_p enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenable_n enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Reference current
* One bias unit (W 1, L 4), so 1 uA
xreference_sink reference_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Opens the branch with EN low, a few mV at 1 uA
xreference_switch reference_mirror EN reference_sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Low-Vt 1:1 mirror, L 4 for matching. With pfet_01v8 the sink above would keep
* under 0.3 V at ss_n40C_1v62.
xreference_diode reference_mirror reference_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreference_source reference reference_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Reference device, 25 detector units
* Each 20/1 unit carries 40 nA, about 2 nA a square, which is deep enough in weak
* inversion for the regulated amplitude to follow n UT. With 500 um2 of gate its own
* spread is small beside the detector's.
xreference reference reference VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=1 nf=25 as=75.4 ad=75.4 ps=527.54 pd=527.54
* Holds the detector off with EN low
xreference_off reference enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Attenuator
* About 95 kohm against 1.3 pF puts the bias corner near 1.3 MHz, which costs the detector 0.8%
* of a 10 MHz swing. Keep it fast. The cut moves XI's DC level, and this high-pass hands that move
* to the detector inside the regulator, ten times over: a 2 Mohm corner made a 20 us tail on every
* change of amplitude, and 220 kohm let that inner loop ring at the cold corner.
xbias_resistor reference detector_gate VSS sky130_fd_pr__res_high_po w=0.35 l=100
* Equal MIM units set the ratio, so the cap corners leave it alone. Three in series
* and 2.6 in shunt, with the detector gate, give 0.46 of XI at the detector and 0.33 pF
* on XI (0.38 pF with cap high).
xseries_cap1 XI detector_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xseries_cap2 XI detector_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xseries_cap3 XI detector_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshunt_cap1 VSS detector_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshunt_cap2 VSS detector_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshunt_cap3 VSS detector_gate sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* Detector, two reference units
* 40 um2 keeps the Vth and voff spread of the pair to about 3% of the detector current,
* about 1% of the regulated amplitude.
xdetector detector_drain detector_gate VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 as=11.6 ad=11.6 ps=81.16 pd=81.16

* Averaging load and filter
* The averaging cap sits on the diode node itself. A filter placed only after the diode
* would average the log of the detector current, which carries no amplitude.
* Filter time constant about 1.4 us: 1 Mohm into about 0.7 pF of gate, after the
* averaging node at about 0.3 us.
* W 1, L 8 keeps the load in strong inversion, for matching with its copies
xdetector_load detector_drain detector_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* About 0.8 pF, inverted at every corner because it sees the load's Vsg
xaverage_cap VDD detector_drain VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xfilter_resistor detector_drain filtered VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* About 0.25 pF, the copies' gates add the rest
xfilter_cap VDD filtered VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=3 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Threshold and rectifier
* Four load units against two bias units (2 uA): the cut starts where the detector
* carries 0.5 uA, about 0.9 of the regulated amplitude
xdetector_copy excess filtered VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=4 as=0.87 ad=0.87 ps=7.74 pd=7.74
xthreshold excess NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 as=0.58 ad=0.58 ps=5.16 pd=5.16
* W/L of 0.5 keeps this diode off until the threshold sink has its 0.3 V
xexcess_diode excess excess VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* One and a half times the diode, so the cut is nine times the excess. This gain sets the
* amplitude loop's crossover (A0 S / 2 L1, S the slope of abs(Rneg) with amplitude). At six times
* the 10 MHz loop crossed near 13 krad/s, too slow to settle in a run, and at twelve times the
* 25 MHz loop kept only 62 to 64 degrees against the regulator's and the self-bias's lag.
xexcess_copy cut_gate excess VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58

* Cut output
* Six units on one. Low-Vt keeps the output saturated with CUT 0.9 V below VDD at
* ss_n40C_1v62.
xcut_diode cut_gate cut_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcut CUT cut_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=6 as=4.64 ad=4.64 ps=34.32 pd=34.32
* Standard Vt and L 0.5 so that it leaks nothing into the cut with EN high
xcut_off cut_gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Amplitude flag
* Thirteen load units against 2 uA, plus 0.5 uA while the flag is low: it rises where the
* detector carries 0.19 uA and falls at 0.15 uA, about 0.52 and 0.39 of the regulated
* amplitude. The fall sits that low so that a crystal of three times its nominal R1 still
* holds the flag with boost off; the squarer gives a clean clock down to 0.2 Vpp.
xflag_copy flag filtered VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=8 nf=13 as=1.885 ad=1.885 ps=16.77 pd=16.77
xflag_sink flag NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 as=0.58 ad=0.58 ps=5.16 pd=5.16
* Two bias units in series give the 0.5 uA of hysteresis
xhysteresis_switch flag flag_n hysteresis_top VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhysteresis_upper hysteresis_top NBIAS hysteresis_middle VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhysteresis_lower hysteresis_middle NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Flag clear without bias
* With NBIAS at 0 V and EN high both sides of the flag node are down to leakage, and the flag
* copy's drain junction lifts it with VDD. BIAS_OK rises only once the reference has been present
* for its delay, so the clear follows it rather than racing a sense unit against a pull-up.
xbias_ok_p bias_ok_n BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbias_ok_n bias_ok_n BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xflag_clear flag bias_ok_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 55 fF holds the flag node down while VDD ramps, before the pull-down can work
xflag_hold VSS flag sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xflag_off flag enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Flag output
* L 1 limits the crossover current while the flag node moves. The low-Vt PMOS
* holds flag_n at VDD, and AMP_OK low, from about 0.5 V of supply.
xflag_inverter_p flag_n flag VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xflag_inverter_n flag_n flag VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Minimum length for a sharp edge into the logic
xoutput_p AMP_OK flag_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutput_n AMP_OK flag_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends haaxo_regulator
