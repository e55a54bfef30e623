.subckt lna_cancel VDD2 VSS X W VBN2 PD PDB

* CANCELLING PAIR
xm3p W G3P VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=160 ad=46.4 as=46.98 pd=366.4 ps=371 ; 3.0 mA, gm/ID 7.7, 22 mS, below the NMOS to hold C_X
xm4n W G4N VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=120 ad=17.4 as=17.69 pd=154.8 ps=157.4 ; 3.0 mA at 25 uA/um from VBN2, gm/ID 9.6, 28 mS

* GATE COUPLING AND BIAS
xcc3p X G3P sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; 3.2 pF, 8 x Cgg of xm3p
xcc4n X G4N sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; 3.2 pF, keeps the divider above 0.9 with Miller
xrb3p G3P W VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 76 ns with xcc3p and xm3p
xrb4n G4N VBN2 VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 70 ns with xcc4n and xm4n

* POWER-DOWN SWITCHES
xmsw4n G4N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, leakage only
xmsw3p G3P PDB VDD2 VDD2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, leakage only

* ESTIMATED WIRE LOADS
cwire_w W VSS 20f

.ends lna_cancel
