.subckt lna_input VDD1 VSS X Y VBN1 PD PDB

* MATCHING PAIR
xm1p Y G1P VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=100 ad=29 as=29.58 pd=229 ps=233.6 ; 1.3 mA, gm/ID 8.9, 11.5 mS, L = 0.18 for gm/gds of 17
xm2n Y G2N VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=60 ad=8.7 as=8.99 pd=77.4 ps=79.98 ; 1.3 mA at 21.8 uA/um from VBN1 (0.87 x the L = 0.15 density), gm/ID 9.4

* GATE COUPLING AND BIAS
xcc1p X G1P sky130_fd_pr__cap_mim_m3_1 w=32 l=32   ; 2.1 pF, 9 x Cgg of xm1p
xcc2n X G2N sky130_fd_pr__cap_mim_m3_1 w=25 l=25   ; 1.3 pF, 15 x Cgg of xm2n
xrb1p G1P Y VSS sky130_fd_pr__res_high_po_0p35 l=30 ; 31 k, tau 71 ns with xcc1p and xm1p
xrb2n G2N VBN1 VSS sky130_fd_pr__res_high_po_0p35 l=30 ; 31 k, tau 42 ns with xcc2n and xm2n

* FEEDBACK AND INPUT DC
xrf1 Y F1 sky130_fd_pr__res_generic_po w=1 l=15    ; RF1 = 770 ohm, sets R_in with g12 = 24 mS and R_Y of about 1 k
xcf1 F1 X sky130_fd_pr__cap_mim_m3_1 w=50 l=50     ; CF1 = 5 pF, 40 ohm at 0.8 GHz against RF1
xrxdc X VSS VSS sky130_fd_pr__res_high_po_0p35 l=4 ; 4.9 k holds X at 0 V, 180 ns with the 37 pF at X behind a 22 pF source block, F of 0.01

* POWER-DOWN SWITCHES
xmsw2n G2N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, leakage only
xmsw1p G1P PDB VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, leakage only

* ESTIMATED WIRE LOADS
cwire_x X VSS 30f
cwire_y Y VSS 20f

.ends lna_input
