* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core VDD1 VDD2 VDD3 VSS X Y W OUT VBN1 VBN2 VBN3 PD PDB
X0 Y g1p VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=4 l=0.15
X1 VSS g2n Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 W g3p VDD2 VDD1 sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 W g4n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 VSS g4n W VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 OUT g5p VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=4 l=0.15
X6 OUT g6n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X8 g4n PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 g1p Y VSS sky130_fd_pr__res_high_po_0p35 l=30
X21 g2n VBN1 VSS sky130_fd_pr__res_high_po_0p35 l=30
X22 Y f1 sky130_fd_pr__res_generic_po w=1 l=13.5
X23 X VSS VSS sky130_fd_pr__res_high_po_0p35 l=2
X24 g3p W VSS sky130_fd_pr__res_high_po_0p35 l=20
X25 g4n VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=20
X26 g5p OUT VSS sky130_fd_pr__res_high_po_0p35 l=20
X27 g6n VBN3 VSS sky130_fd_pr__res_high_po_0p35 l=20
X28 OUT f2 sky130_fd_pr__res_generic_po w=0.5 l=12
X30 f1 X sky130_fd_pr__cap_mim_m3_1 w=25 l=25
C0 Y VSS 1f
.ends
* lna_output
.subckt lna_output OUT RFOUT VSS MUTE
xrt RFOUT VSS sky130_fd_pr__res_generic_po w=1 l=2.5
.ends lna_output
