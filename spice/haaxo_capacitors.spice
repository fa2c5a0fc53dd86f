* Haaxo load capacitor banks C3 (XI) and C2 (XO)

.subckt haaxo_capacitors XI XO VDD VSS

* C3 MIM share, 9 units
* MIM is held under half of each bank because the cap corners move it by +12.2/-11.6% against a
* +-10% load window. C2 carries half a gate device more than C3 to match the regulator, squarer
* and amplifier gate on XI. The 18.6 um units are centred on the extracted core, where the plate
* wiring and the p-well junction add about 1 pF to each pin: the load then reads 7.32 pF at zero
* amplitude at ff_085C_1v98 and 8.69 pF running at ss_n40C_1v62. At 10 MHz, zero amplitude, fast,
* -40 C and 1.62 V it reads 7.00 pF, under 7.2 pF, and a smaller MIM share that held it there
* cost the amplitude loop and abs(Rneg) at fast and hot more than it gained.
xc3_mim XI VSS sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6 mult=9 m=9

* C3 gate share, five devices
* nfet_01v8 with its gate on VDD and its channel and isolated p-well on the pin. Fingers of 5 um
* at L = 2 um keep the channel resistance, which the model leaves out, near 2 ohm in series at
* 25 MHz by hand. The p-well to deep n-well junction is left out of the schematic, because the
* kit's pw2dn diode stalls the operating point in ngspice. The extraction gives it as a linear
* capacitor to VDD (about 0.57 pF a bank).
xc3_gate XI VDD XI XI sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 mult=5 m=5

* C2 MIM share, 9 units
xc2_mim XO VSS sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6 mult=9 m=9

* C2 gate share, five and a half devices
xc2_gate XO VDD XO XO sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 mult=5 m=5
xc2_gate_half XO VDD XO XO sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

.ends haaxo_capacitors
