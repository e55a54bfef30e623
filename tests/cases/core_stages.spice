.subckt lna_core VDD1 VDD2 VDD3 VSS X Y W OUT VBN1 VBN2 VBN3 PD PDB
X0 Y g1p VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=2 l=0.18
X1 VSS g2n Y VSS sky130_fd_pr__nfet_01v8
+ w=1 l=0.18
X2 W g3p VDD2 VDD1 sky130_fd_pr__pfet_01v8 w=2 l=0.18
X3 W g4n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
X4 OUT g5p VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=2 l=0.15
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18
X6 g5p Y sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X7 Y f1 sky130_fd_pr__res_generic_po w=1 l=15
X8 g4n VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=20
X9 OUT f2 sky130_fd_pr__res_generic_po w=0.5 l=7
C0 Y VSS 1f
.ends
