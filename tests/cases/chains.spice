* two series chains of kit resistor segments, a dummy segment and a chain cut by a gate
.subckt chains A B C D G VSS
X1 A n1 VSS sky130_fd_pr__res_high_po_0p35 l=50
X2 n2 n1 VSS sky130_fd_pr__res_high_po_0p35 l=10
X3 n2 B VSS sky130_fd_pr__res_high_po_0p35 l=26.75
C1 n1 VSS 2f
C2 n2 G 1f
C3 n1 n2 0.5f
C4 A B 0.1f
X4 C m1 VSS sky130_fd_pr__res_high_po_0p35 l=50
X5 m1 D VSS sky130_fd_pr__res_high_po_0p35 l=50
X6 D m1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X7 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=50
.ends
