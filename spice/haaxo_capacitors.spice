* Haaxo load capacitor banks C3 (XI) and C2 (XO)

.subckt haaxo_capacitors XI XO VDD VSS

* C3 MIM share, 9 units
* MIM is about a quarter of each bank. The cap corners move it by +12.2/-11.6%, while the gate
* share holds across process, and the load must stay in its window from zero amplitude at fast and
* cold with low capacitors to the running load at slow and cold with high ones. C2 has one finger a
* device more than C3 to match the regulator, squarer and amplifier gate on XI. The 13.9 um units
* are centred on the extracted core, where the plate wiring and the p-well junction add about 1 pF
* to each pin: the load then reads 7.32 pF at 10 MHz, zero amplitude, fast, -40 C and 1.62 V, and
* 8.67 pF running at ss_n40C_1v62.
xc3_mim XI VSS sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9 mult=9 m=9

* C3 gate share, five devices
* nfet_01v8 with its gate on VDD and its channel and isolated p-well on the pin. Fingers of 7 um
* at L = 2 um keep the channel resistance, which the model leaves out, near 1.4 ohm in series at
* 25 MHz by hand, and five rows of them fit under the MIM array. The p-well to deep n-well
* junction is left out of the schematic, because the kit's pw2dn diode stalls the operating point
* in ngspice. The extraction gives it as a linear capacitor to VDD (about 0.63 pF a bank).
xc3_gate XI VDD XI XI sky130_fd_pr__nfet_01v8 w=140 l=2 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.38 mult=5 m=5

* C2 MIM share, 9 units
xc2_mim XO VSS sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9 mult=9 m=9

* C2 gate share, five devices
xc2_gate XO VDD XO XO sky130_fd_pr__nfet_01v8 w=147 l=2 nf=21 ad=22.33 as=22.33 pd=160.38 ps=160.38 mult=5 m=5

.ends haaxo_capacitors
