* three fingers of one device, a dummy, a single device, a resistor and a capacitor
.subckt cell A B G VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=5 l=0.5
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=5 l=0.5
X2 A G VSS VSS sky130_fd_pr__nfet_01v8
+ ad=0.5 pd=3 as=1 ps=6 w=5 l=0.5
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.3 as=181.5 ps=1.3012k w=4 l=2
X4 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=2
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=214
C0 A VSS 12.5f
.ends
