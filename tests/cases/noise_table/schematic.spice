.subckt lna_core VDD1 VDD2 VDD3 VSS X Y W OUT VBN1 VBN2 VBN3 PD PDB
xm1p Y G1P VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=4 l=0.15
xm2n Y G2N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xrb1p G1P Y VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb2n G2N VBN1 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrf1 Y F1 sky130_fd_pr__res_generic_po w=1 l=13.5
xcf1 F1 X sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrxdc X VSS VSS sky130_fd_pr__res_high_po_0p35 l=2
xm3p W G3P VDD2 VDD1 sky130_fd_pr__pfet_01v8 w=4 l=0.15
xm4n W G4N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
xrb3p G3P W VSS sky130_fd_pr__res_high_po_0p35 l=20
xrb4n G4N VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=20
xm5p OUT G5P VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=4 l=0.15
xm6n OUT G6N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xrb5p G5P OUT VSS sky130_fd_pr__res_high_po_0p35 l=20
xrb6n G6N VBN3 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrf2 OUT F2 sky130_fd_pr__res_generic_po w=0.5 l=12
xmsw4n G4N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lna_core
