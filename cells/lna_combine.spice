.subckt lna_combine VDD3 VSS Y W OUT VBN3 PD PDB

* COMBINING PAIR
xm5p OUT G5P VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=60 ad=17.4 as=17.98 pd=137.4 ps=142 ; 1.2 mA, gm/ID 7.3, 9 mS, kept small for the pole at Y
xm6n OUT G6N VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=48 ad=6.96 as=7.25 pd=61.92 ps=64.5 ; 1.2 mA at 25 uA/um from VBN3, gm/ID 9.5, 11.6 mS

* GATE COUPLING AND BIAS
xcc5p Y G5P sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; 3.2 pF, 25 x Cgg of xm5p
xcc6n W G6N sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF, 30 x Cgg of xm6n
xrb5p G5P OUT VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 70 ns with xcc5p and xm5p
xrb6n G6N VBN3 VSS sky130_fd_pr__res_high_po_0p35 l=20 ; 21 k, tau 39 ns with xcc6n and xm6n

* OUTPUT FEEDBACK
xrf2 OUT F2 sky130_fd_pr__res_generic_po w=0.5 l=7 ; RF2 = 760 ohm, trades R_out against the weight of path B
xcf2 F2 W sky130_fd_pr__cap_mim_m3_1 w=50 l=50     ; CF2 = 5 pF, keeps RF2 working down to 0.1 GHz for mu

* POWER-DOWN SWITCHES
xmsw6n G6N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, leakage only
xmsw5p G5P PDB VDD3 VDD3 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small, leakage only

* ESTIMATED WIRE LOADS
cwire_out OUT VSS 20f

.ends lna_combine
