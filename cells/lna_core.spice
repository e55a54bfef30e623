.subckt lna_core VDD1 VDD2 VDD3 VSS X Y W OUT VBN1 VBN2 VBN3 PD PDB

* MATCHING PAIR
xm1p Y G1P VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=36 ad=23.92 as=23.92 pd=172 ps=172 ; 1.74 mA, L = 0.15 and 144 um keep the drain and gate load on Y and X small
xm2n Y G2N VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36 ad=11.96 as=11.96 pd=91.96 ps=91.96 ; 1.74 mA at 24 uA/um from VBN1, g12 for R_in at 0.8 GHz at ss_hot

* MATCHING PAIR GATE COUPLING AND BIAS
* Every MIM is written top plate first. Its met3 bottom plate is on the lower-impedance node.
xcc1p_1 G1P X sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 2.1 pF in four units, 9 x Cgg of xm1p
xcc1p_2 G1P X sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc1p_3 G1P X sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc1p_4 G1P X sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc2n G2N X sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.3 pF, 15 x Cgg of xm2n
xrb1p G1P Y VSS sky130_fd_pr__res_high_po_0p35 l=30 ; 31 k, tau 71 ns with xcc1p and xm1p
xrb2n G2N VBN1 VSS sky130_fd_pr__res_high_po_0p35 l=30 ; 31 k, tau 42 ns with xcc2n and xm2n

* FEEDBACK AND INPUT DC
xrf1 Y F1 sky130_fd_pr__res_generic_po w=1 l=13.5 ; RF1 = 700 ohm, R_in of 100 ohm or less at 0.8 GHz at ss_hot
xcf1_1 F1 X sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; CF1 = 5 pF in four units, 40 ohm at 0.8 GHz against RF1
xcf1_2 F1 X sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf1_3 F1 X sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf1_4 F1 X sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrxdc X VSS VSS sky130_fd_pr__res_high_po_0p35 l=2 ; 2.5 k holds X at 0 V, 90 ns with the 37 pF at X behind a 22 pF source block

* CANCELLING PAIR
* M3P shares the nwell of M1P, which is tied to VDD1, so its bulk and that of xmsw3p are VDD1.
xm3p W G3P VDD2 VDD1 sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=48 ad=28.8 as=33.44 pd=206.4 ps=240.7 ; 2.50 mA, below the NMOS gm/ID to hold C_X and the pole at W
xm4n W G4N VSS VSS sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=52 ad=16.76 as=16.76 pd=128.8 ps=128.8 ; 2.50 mA at 24 uA/um from VBN2, L as xm2n in the shared array

* CANCELLING PAIR GATE COUPLING AND BIAS
xcc3p_1 G3P X sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 3.2 pF in four units, 11 x Cgg of xm3p
xcc3p_2 G3P X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc3p_3 G3P X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc3p_4 G3P X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc4n_1 G4N X sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 3.2 pF in four units, keeps the divider above 0.9 with Miller
xcc4n_2 G4N X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc4n_3 G4N X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc4n_4 G4N X sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrb3p G3P W VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 73 ns with xcc3p and xm3p
xrb4n G4N VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 70 ns with xcc4n and xm4n

* COMBINING PAIR
xm5p OUT G5P VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=22 ad=14.36 as=14.36 pd=103.2 ps=103.2 ; kept narrow, since its gate sets most of the pole at Y
xm6n OUT G6N VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=36 ad=10.8 as=11.96 pd=82.8 ps=91.96 ; 1.68 mA at 23 uA/um from VBN3, carries most of S21 through path B and sets S21 at ss_cold

* COMBINING PAIR GATE COUPLING AND BIAS
xcc5p_1 G5P Y sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 3.2 pF in four units, 25 x Cgg of xm5p
xcc5p_2 G5P Y sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc5p_3 G5P Y sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc5p_4 G5P Y sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc6n G6N W sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, 15 x Cgg of xm6n
xrb5p G5P OUT VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 70 ns with xcc5p and xm5p
xrb6n G6N VBN3 VSS sky130_fd_pr__res_high_po_0p35 l=1 ; 2 k, tau 4 ns with xcc6n and xm6n, keeps W's 10 MHz ripple off G6N
xcvbn3 VSS VBN3 VSS VSS sky130_fd_pr__nfet_01v8 w=682.5 l=8 nf=35 ad=116.51 as=116.51 pd=791.95 ps=791.95 ; 40 pF at the VBN3 level from tt to ss_cold, so VBN3 stays still behind the lower rb6n; L = 8 keeps its channel corner far above 10 MHz

* OUTPUT FEEDBACK
xrf2 OUT F2 sky130_fd_pr__res_generic_po w=0.5 l=12 ; RF2 = 1.32 k, light on W for S21 at ss_cold, S22 held by the wider M6N
xcf2_1 W F2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; CF2 = 5 pF in four units, keeps RF2 working down to 0.1 GHz for mu
xcf2_2 W F2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2_3 W F2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2_4 W F2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* POWER-DOWN SWITCHES
xmsw2n G2N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.3234 as=0.3234 pd=2.38 ps=2.38 ; minimum, leakage only
xmsw4n G4N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.3234 as=0.3234 pd=2.38 ps=2.38 ; minimum, leakage only
xmsw6n G6N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.3234 as=0.3234 pd=2.38 ps=2.38 ; minimum, leakage only
xmsw1p G1P PDB VDD1 VDD1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.6468 as=0.6468 pd=3.22 ps=3.22 ; small, leakage only
xmsw3p G3P PDB VDD2 VDD1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.6468 as=0.6468 pd=3.22 ps=3.22 ; small, leakage only
xmsw5p G5P PDB VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.6468 as=0.6468 pd=3.22 ps=3.22 ; small, leakage only

.ends lna_core
